# Flow: DRC deck setting ignored

The first runs of `flow/run_flow.sh` set `KLAYOUT_DRC_FILE` in the design's `config.mk` to a run-time
copy of the sky130hd KLayout deck with one thread. The report database still named the stock deck,
because the platform's `config.mk` assigns the variable after the design's settings are read. That
run's DRC therefore used four threads, and, like every run of the stock deck, it left the
front-end rules out (`FEOL = false`), so rules such as npc.2 next to tie cells were never checked.

The copy is now named on the make command line, which overrides the platform, and it runs on one
thread with the front-end rules in. `flow/run_flow.sh` stops if the deck no longer has the two lines
that it sets, and the report reader fails on a report database that lists no rule. On the routed
`rms_ctrl` the full deck lists 382 rules and finds no violation, and it adds about 35 s to the run.
