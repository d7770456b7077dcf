Design review cases
===================

Cases found by reading the plan and the specification, each checked with the shortest simulation that shows it. A case that held for the plan is entered here with what was done about it.

Photocurrent raises the loop's crossover
----------------------------------------

The specification's bandwidth and peaking rows are measured in the dark, but the step row drives 1 uA into the block, and a lit receiver spends half its time there. Under 1 uA, out rises by about 100 mV, the diode load of stage three loses drive, and the loop's crossover moves up.

The case held. At schematic level with the first-cut sizes at ss_cold, the dark state gave 15.8 MHz and no peaking, and the lit state 26.5 MHz and 0.36 dB (the ac bench's two state lines, run directly in ngspice). At every corner the lit state had the higher bandwidth and the equal or higher peaking.

The ac bench runs both states and prints the worse bandwidth and peaking of the two as the specification's figures, and prints the lit state apart as bw_lit_mhz and peaking_lit_db. The project's configuration holds these to the specification's limits in its own rows bandwidth_lit and peaking_lit. Sizing must meet both states once restia sizes the block.

ref is the dark level, not the decision threshold
-------------------------------------------------

The photodiode drives current in one direction only, so out sits at ref for a dark bit and about 100 mV above it for a lit one. A comparator that decides on out against ref sees only the offset and the noise for a dark bit.

The case held as a fault of the plan's port table; no simulation is needed beyond the swing itself, which the op bench prints. The project's port table states that ref is the dark level of out and that the next stage must set its threshold near mid-swing, for example by DC restoration or by an offset of half the swing. The op bench prints the swing of out under 1 uA (swing_mv), and the project's row decision_swing holds it to at least 40 mV, twice the offset bound, so that a threshold at mid-swing clears the largest offset the specification allows.
