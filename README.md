# restia

restia is a Python sizing tool for inverter-based shunt-feedback transimpedance amplifiers (TIAs) behind large-area photodiodes. Its analysis follows Negative capacitances in TIA applications (Laube, TU Wien, 2021). The blocks it sizes are drawn and signed off on IHP SG13G2.

## tia10

tia10 is a 1.2 V TIA of three cascaded inverter stages for 14 Mbit/s behind a 50 pF photodiode. A capacitor from the input to the output of stage two places a negative Miller capacitance at the input, and a replica of stage one drives the reference output. The device sizes are kept in design/tia10/sizes.toml, from which the schematic and the layout parameters are generated.

| port | direction | description |
|---|---|---|
| in | input | photodiode current of up to 2 uA in either sense: drawn out of in by a photodiode from in to vss, or pushed into in by one whose cathode is biased and whose anode drives in |
| out | output | single-ended output, at the trip point of stage one in the dark, about 54 mV above it under 1 uA drawn out of in and as far below it under 1 uA pushed into in (typical) |
| ref | output | replica output, equal to the dark level of out |
| vdd | supply | 1.2 V, from a quiet analog supply. Supply noise near the band reaches out − ref amplified, because stage one takes vdd as an input and ref does not follow it. |
| vss | ground | substrate and ground |

ref is the dark level of out, not a decision threshold. The photodiode drives current in one direction only, so a dark bit leaves out at ref, within the offset, and a lit bit moves it by the photocurrent times Rf, up when the current is drawn out of in and down when it is pushed in. The next stage must set its threshold near mid-swing, for example by DC restoration or by adding half the swing to ref. The op bench prints the smaller of the two swings under 1 uA as swing_mv.

The noise rows count the output noise from 1 kHz to 10 MHz only. The block's own band is wider and its output noise peaks above 10 MHz, so these figures hold only where the next stage limits the band to 10 MHz. Without that limit the noise at out is several times larger. The noise bench's irn_wide_na counts the output noise from 1 kHz to 1 GHz over the 10 kHz transimpedance: at the 12 corners that `make` runs, in the dark behind 50 pF, it is 79 to 112 nA against irn_na of 9.5 to 18.6 nA, and at tt it is 97.6 nA, or 5.3 mV RMS at out (`make` at 186f388, 2026-12-23).

## Building

| command | result |
|---|---|
| `make` | builds the schematic netlist build/tia10.spice and the layout build/tia10.gds from source, then runs `signoff run signoff/tia10.toml` |
| `make test` | runs the tests in tests/ on two pytest-xdist workers |
| `make setup` | installs the Debian packages of apt-packages.txt that are missing, and creates .venv from requirements.txt |
| `make schematic`, `make params`, `make layout` | one step of the build |
| `make antenna` | runs the kit's antenna deck on build/tia10.gds, and is part of `make` |
| `make kit-lvs` | writes the schematic in the LVS form of the kit's symbols to build/tia10.cdl and runs the kit's KLayout LVS deck on it and build/tia10.gds, and is part of `make` |
| `make layout-check` | checks the guard rings and the dummy fingers of the array of stage one and the replica in build/tia10.gds, and is part of `make` |
| `make lef` | writes the abstract build/lef/tia10.lef from build/tia10.gds; lef/tia10.lef is its committed copy, which `make` holds equal to it |
| `make tables` | rebuilds the gm/ID tables and their finger-count terms under tables/ from ngspice sweeps, outside CI (about 18 s on 3 cores) |
| `make mismatch` | measures the sigma of a unit finger's threshold and current factor with the kit's mismatch models and writes tables/mismatch.csv, outside CI (about 40 s on 2 cores) |
| `make sweep` | runs the C sweep study of restia against ngspice, outside CI, and writes studies/c_sweep (about 2 minutes on 8 cores) |
| `make poles` | runs the pole study of restia against a transient step, outside CI, and writes studies/poles |
| `make models` | runs restia's open and closed loop against ngspice at the seven corners for the drawn sizes and for L = 2 um, outside CI, and writes studies/models (`JOBS=2` limits the workers) |
| `make parasitics` | extracts build/tia10.gds with `signoff extract` and writes its node and coupling capacitances to design/tia10/parasitics.toml, outside CI |
| `make crossings` | runs every crossing of the specification's ranges on the extracted block, outside CI, and writes build/crossings/table.md and, for each light state of the ac bench, build/crossings/states.md |
| `make cedge` | sweeps C from 0 to 160 fF at x_ss_108_m40_bcs on the extracted block with the ac bench, outside CI, and writes studies/predict/c_edge.csv and c_edge.md (about 1 minute on 2 cores) |
| `make predict` | runs signoff's spec group over the crossings on one core, then `restia predict --against` on its figures, outside CI, and writes studies/predict/report.md with both times |
| `make layout-ranges` | builds the block in a copy of the committed tree for each of 74 sizes files, one variable of design/tia10/sizes.toml moved at a time and some jointly, runs signoff's drc, lvs and pex on each, outside CI, and writes studies/layout_ranges (about 5 minutes on 2 cores) |

Both `make` and `make test` run `make setup` first. The virtual environment is created again only when requirements.txt changes. It needs Python 3.11 or newer with the venv module.

`.ci/run` is what CI runs: it installs what it uses, then runs `make test` and `make`, and prints signoff/pending. On a clean clone of main at 4e0bddb, with an empty HOME and a copy of shared beside it, under `taskset -c 0,1`, one run took 7 min 36 s and ended in `SIGNOFF PASS` (2026-12-22), while other work shared the machine. Of that, the tests took 115 s, signoff's spec check 161 s and its faults check 145 s. The run at 5d93ac2, before restia predict, took 6 min 44 s.

The tests of one xdist_group mark run on one worker, one after the other. The tests that run make, and so build into build/ and .venv, are in the group make, and those that share a slow module fixture (the drawn antenna and layout cases, the netlist of the closed loop, the ngspice runs of the open loop and the study's step) have a group each, so that the fixture runs once.

The netlist is written by xschem and the layout by Magic, and the GDS is finished with KLayout's Python module under $PYTHON_EXE (default /opt/eda/bin/python3). Through `signoff`, KLayout runs the kit's DRC deck, Magic and netgen run LVS and extraction, and ngspice runs the benches. These tools and the ihp-sg13g2 kit under $PDK_ROOT (default /opt/pdk) are taken from the machine and are not part of the project.

## restia

The package runs from the project root as `.venv/bin/python -m restia COMMAND`.

| command | result |
|---|---|
| `tables` | sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at the five MOS corners and three temperatures and writes one gzip-compressed CSV and one file of finger-count terms per device and corner under tables/ |
| `mismatch` | runs a fixed-seed Monte Carlo of unit fingers of both devices at every length and finger width of the tables and writes tables/mismatch.csv |
| `mismatch --offset SIZES` | predicts the 3σ of out − ref from tables/mismatch.csv with each device's share, and with `--netlist NETLIST` runs a Monte Carlo of that netlist beside it |
| `openloop SIZES` | predicts the open-loop gain of the three-inverter amplifier from the tables and runs ngspice .ac on the same amplifier, printing both |
| `sweep CASE ...` | runs the C sweep of each case file and the wider sweep beyond it, and writes the CSV files, plots and report.md under studies/c_sweep |
| `poles CASE` | finds the window of C where AB is unstable and Z stable, and compares restia's dominant poles there with a fitted ngspice step and its loop gain with a simulated one, writing studies/poles |
| `models SIZES NETLIST ...` | runs `openloop` and `closedloop` at the seven corners of the specification for each sizes file and its netlist, and writes report.md and models.csv under studies/models with each figure's ratio to ngspice at 3 % |
| `closedloop SIZES NETLIST` | predicts the transimpedance, its −3 dB frequency and the output noise of the TIA and runs ngspice .ac and .noise on the netlist, printing both; `--parasitics FILE` adds the wiring of an extraction to restia's side |
| `predict SIZES` | solves the operating point of the stages and the replica in the dark and at the eight photocurrents of the ac bench and predicts every row at every point of `make crossings`, printing each row's worst point and margin; `--out DIR` writes the figures |
| `predict SIZES --out DIR --against VALUES --states STATES` | holds that prediction to signoff's values.csv and light-state table of a crossings run, and writes report.md and compared.csv into DIR; exit 1 on a miss |
| `cedge NETLIST` | runs the ac bench on an extracted netlist with only C changed, from 0 to 160 fF, and writes each light state's 1 dB edge |
| `size SPEC --out FILE` | searches every size of tia10 for the least worst-point input noise within the current budget, holding every row at every point with restia predict's error as its margin, and writes a sizes file and studies/size/report.md; without `--out` it writes design/tia10/sizes.toml (about 6 minutes on 2 cores) |
| `layout-ranges SIZES` | builds and checks the layout for sizes moved one at a time from the drawn ones, as `make layout-ranges` runs it |
| `parasitics NETLIST SIZES --out FILE` | reads the node and coupling capacitances of in, n1, n2, out and ref from an RC-extracted netlist and writes them with the sizes they came from |

The tables, the lookup, the models and the stability limits are described in restia reference, and the noise models in restia noise (both in doc/).

## Sign-off

`signoff` must be on PATH. It is a tool the project needs and is not part of it. Only a last line of `SIGNOFF PASS` means the block is signed off. Items that are not met yet are listed in signoff/pending with their reasons, and `SIGNOFF OPEN` means that everything that failed is on that list. `make` fails when signoff reports `SIGNOFF FAIL` or `SIGNOFF ERROR`. It prints the last lines of the run, and the full output is kept in build/tia10/signoff.log.

The run includes signoff's faults check, which plants each fault of tests/faults/ in a copy of the project and must see it caught. The faults and what catches each are listed in Planted faults (doc/).

The lvs check of `signoff` extracts the layout with Magic and matches it with netgen under its own setup, so signoff does not run the kit's KLayout LVS deck that the specification names. That deck is run by the project's own `make kit-lvs`, which stands in for it and passes only on a last line of `KIT LVS PASS`. The deck's output is kept in build/tia10/kit_lvs. Each rppd segment of the schematic carries its resistance as a number, because the deck cannot read the expression that the kit's symbol would otherwise write into the netlist. The row restia:kit_lvs:tia10 stays on signoff/pending as a 'tool:' row.
