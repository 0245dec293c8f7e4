# ramp_gen: RAMP steps at segment changes

Two steering schemes disturbed RAMP by far more than U/10 when a group was switched on. A series switch between the source stacks and a per-group cascode let the cascode source discharge while the group was dumped, so each turn-on lost 1.7 U for the group of eight. Switching the cascode gates themselves (one cascode per unit, gate to VSS when on) drew the cascode channel charge from RAMP, a loss of about 0.2 U per unit that grew with channel length. The fix keeps fixed cascodes biased from VBC on every unit and steers each group with one small switch pair at the cascode drains, both switches saturated over the ramp range. The dump switch turns off three gate delays after the ramp switch turns on, and a small dummy on RAMP driven by the dump gate cancels the overlap charge. The step is now 0.09 U at tt and 0.06 U at ff for the group of eight, and 0.13 U at ss.
