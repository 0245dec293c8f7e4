# Layout: detector core

The detector core is drawn by `layout/rms_core.py`, which reads every size, copy count and net
from the core's schematic and keeps only the placement by hand. The failures below were met
while the script was brought to a clean sign-off of `signoff/rms_core.toml`.

## 1 Resistor heads at 1 um width

R_f was to become five res_high_po segments of w 1 um and l 5 um. A trial netlist with that
string drew cleanly in LVS but failed DRC: 151 errors of met1.4 in Magic and 140 of m1.4 in
KLayout, all at the resistor heads. A head at least 0.7 um wide carries two mcon slots at
±355 nm, and its metal1 was drawn w/2 - 50 nm wide on each side. At w 1.41 um that left room,
but at w 1 um the metal1 edge stood 10 nm outside the slots against the 30 nm rule. The head's
metal1 now keeps at least 470 nm each side of the centre wherever there are two slots.

## 2 Off-grid pin at the bottom of a string

A string with an odd number of segments ends at the bottom of its row. Where that end is VSS it
is joined to the dummy beside it, and otherwise it gets its own via1 pad and metal2 riser. In a
trial string from DET to a separate port, the pad was centred on the head with an integer
division that gave an odd nanometre, and KLayout reported off-grid vertices on metal1, via1
and metal2 (x.1b). The pad's centre is now rounded to 10 nm.

## 3 Planted fault lost after the rewrite

After the placement was rewritten to follow the schematic, the planted fault's patch no
longer applied (its hunk failed), so the faults check ended in an error rather than a catch.
The patch is now made again from the script as it stands, by deleting the via1 pad under the
outer-column riser of the finger arrays. LVS reports the opened source and drain nets.

## 4 Wiring capacitance at nodes X, g and n

The schematic estimates 2 fF of wiring at X (`cwire_x`) and 1 fF at g and at n. The C-only
extraction of the first drawn core gave 9.45 fF at X, 8.33 fF at g and 6.63 fF at n. When the PMOS
cascode at X became sixteen units of 1.33 um, its metal1 and li1 columns alone put 4.7 fF on X
(2.9 fF of it to f), and X rose to 13.6 fF with the placement unchanged.

Most of what is left lies inside the arrays, between the columns of X and those of f in the PMOS
cascode and of n in the NMOS cascode. These were reduced in the following ways:

- Every source and drain column ends its metal1 60 nm past its last mcon and its li1 at its
  contacts, rather than at the diffusion's edge. On the 0.42 um cascode units this shortens
  the facing columns by a third.
- The X pins of the two cascode arrays are at the ends that face the common-gate pair, so the
  metal3 track of X spans only the pair and its replicas. The strap of each array then carries
  the full 480 uA at its end, as its metal2 riser already did.
- The taps of the devices at X run under them from one column on each side, so that no tap
  column or VSS riser stands in the spans of X and n.
- R_G and the coupling MIM sit against the gate pin of the common-source array.

A metal4 track for X was tried and added 1.3 fF in the extraction, so X stays on metal3.
Moving the pair's replicas out of the span of X would save another 0.7 fF, but it parts the
pair devices from their replicas, so it was not kept. Ending the X columns of the PMOS cascode
on li1 would save a further 1.4 fF (measured on the array alone). Each of those columns carries
60 uA, and without a current-density rule for li1 at hand that change was not made.

The sums of the extracted capacitors that touch each net are given in the table below.

| Layout                                | X (fF) | g (fF) | n (fF) | RFIN (fF) |
|---------------------------------------|-------:|-------:|-------:|----------:|
| first drawn core                      |   9.45 |   8.33 |   6.63 |      4.96 |
| sixteen-unit PMOS cascode, old plan   |  13.58 |   7.42 |   7.79 |      4.08 |
| present                               |  11.52 |   6.06 |   6.67 |      2.51 |

X is still well above its estimate, so the core's figures must be taken on the extracted netlist.

## 5 Latch-up reach at the PMOS cascode array

With the sixteen-unit PMOS cascode, Magic reported LU.3 (P-diff more than 15 um from an N-tap)
at six fingers of the array. The row's only ntap stood at its right end, and the tap check only
looked back to the last tap of the same well, so a well that began without a tap was never
checked. The check now measures every diffusion against the nearest tap of its well on either
side, with a reach of 14 um, and adds a tap beside the first device that is not reached.

## 6 Tap strip contacts on their column

The first tap strips drew their licons and mcons along the whole run, including over the tap
column where the two join. KLayout reported ct.1 and ct.2 there, and Magic licon.1, licon.2 and
mcon.2. The strip's contacts now start 375 nm from the column's centre.

## 7 mcon outside li1 after the column trim

When li1 was first trimmed to the licons of each column, the end mcons of the wider columns were
left partly off li1 (ct.4 at 56 places), because the mcon column has a larger pitch than the
licon column. The li1 of a column now covers both.

## 8 Planted fault lost again

Moving the array pins changed the line that the planted fault's patch deletes, and its hunk no
longer applied. The patch was made again from the script as it stands.

## 9 Junction areas in the merged extraction

The merged netlist that the channel's benches simulate gives X more junction than the drawn
core. Magic lists about half the fingers of each array with drain and source exchanged, and
`layout/merge.py` takes the mean of `ad` and of `as` over the fingers of a group without
turning those fingers round. Each side of a merged group then gets the mean of both sides'
areas. At X, where the folded pair devices and the cascode arrays have the smaller shared
diffusion, the junction grows as shown in the table below.

| Netlist                 | X area (um2) | X perimeter (um) |
|-------------------------|-------------:|-----------------:|
| Magic's extraction      |         6.00 |             54.1 |
| merged                  |         6.98 |             62.0 |

The common-gate pair devices show the largest error, with 1.5 times their drawn X area. The
script and its tests belong to the integration, and were left as they are.
