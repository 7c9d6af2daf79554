# rubiq

rubiq sizes inverter-only Gm-C filters on IHP SG13G2 with the 1.2 V sg13_lv_nmos and sg13_lv_pmos devices. The first block is a fully differential shared-control biquad at 100 MHz and Q 10, tuned by its core supply (VDDC, centre frequency) and its control supply (VDDQ, Q). It follows "Analysis and Design of Inverter-Type Gm-C Bandpass Filter", section 3.1.

The block is built from two primitives of our own, drawn with klayout.db on the kit's layers and written as xschem schematics by the tool:

| primitive | contents | ports |
|---|---|---|
| inv_pair | two equal inverters (halves a and b), each a whole number of unit fingers at one gate length, with a tied-off dummy at each end of both device rows, ptap and ntap strips | ina, inb, outa, outb (Metal2), vdd, vss (Metal1) |
| mim_pair | one floating capacitor of two equal cap_cmim halves with their plates swapped, so both terminals carry one top and one bottom plate | a, b (TopMetal1) |

A transconductor is one inv_pair wired straight or crossed. A common-mode pair is an inv_pair with each input tied to its own output, and a gain-boost pair is one with the halves cross-coupled. The block gmc_biquad is assembled from them with sizes from design/gmc_biquad.toml. The primitives are described in doc/primitives.rst, the block in doc/gmc_biquad.rst, and the design review is kept in doc/design_review.rst. The second block, cbpf3, is the third-order complex bandpass of the later release, built from the same primitives with sizes from design/cbpf3.toml and described in doc/cbpf3.rst.

## Use

    make          # model fit, schematics, layouts, netlists and predictions into build/
    make test     # make, pytest, then signoff run signoff/gmc_biquad.toml

Both make the project's venv in .venv on first use (the package with its test and plot extras, over the machine's own klayout and numpy) and run everything in it.

`make schematic layout netlist` builds the views of both blocks, and `signoff run signoff/cbpf3.toml` judges cbpf3 (doc/cbpf3.rst). `make views` copies freshly generated xschem views into xschem/, where they are committed. `rubiq wiring NETLIST` lists the extracted capacitance on each net, and `rubiq coupling NETLIST` each coupling beside its twin with the p and n halves swapped. `rubiq fit` fits the inverter model at every corner (doc/model.rst). `make fit-cbpf3-size` fits every corner of signoff/cbpf3.limits.toml for the long-channel candidate units of the complex bandpass, with no design file. `make size` (`JOBS=N` sets its workers) fits every candidate finger width and length and runs `rubiq size`, which rewrites design/gmc_biquad.toml with its target, the fc and Q that every other command reads from it; `make predict` writes build/rubiq/prediction.json and `make check` prints every sizing rule with its margin (doc/sizing.rst). `make hold` (`rubiq hold`) prints the knob temperature law and the predicted Q and fc over the hold range and over -40 C to 125 C, and `rubiq hold --write` chooses the law and writes it into the design file. `rubiq bench tune`, `rubiq bench startup`, `rubiq bench model`, `rubiq bench hold`, `rubiq bench noise`, `rubiq bench iip3`, `rubiq boundary` and `rubiq coupling` are benches that signoff runs (doc/benches.rst); each bench that tunes starts from the codes and knob slopes of build/rubiq/prediction.json; `rubiq cbpf3-bench tune` and `rubiq cbpf3-bench model` are the complex bandpass's benches, which start from the codes of build/rubiq/cbpf3_prediction.json (doc/cbpf3_benches.rst); `make boundary-plot` redraws the boundary plot. The sizes of the primitives signed off on their own are in design/primitives.toml. `.ci/run` installs what it needs (a Python venv with the package, and Debian packages where a command is missing), runs `make test`, and ends with a table of the wall and CPU time of each stage (build/stages.tsv, written by scripts/stage.py) and of each bench.

## Complex bandpass

cbpf3, the third-order complex bandpass at 2 MHz with a 1 MHz band, has a first sizing in design/cbpf3.toml (doc/cbpf3.rst). `make predict-cbpf3` runs `make fit-cbpf3` (the design's units at tt, ss_cold, ff_hot, ss_hot, sf and fs, into build/rubiq/fit_cbpf3) and then `rubiq predict --design design/cbpf3.toml`, which tunes each corner, prints the figures and every sizing rule that fails, and writes build/rubiq/cbpf3_prediction.json. Both are part of `make`. The prediction takes the block's extracted wiring from design/cbpf3_wiring.toml, which scripts/cbpf3_wiring.py (`make cbpf3-wiring`) writes from the last extraction and which must be written again after the sizes or the layout change. Its schematic, symbol and layout are generated with the biquad's and pass DRC, LVS and RC extraction. `make test` runs `signoff run signoff/cbpf3.toml` after the biquad's, which takes about 10 minutes and 20 CPU minutes on two cores. Its verdict is SIGNOFF OPEN. The area and irr_mc rows pass. The tune and model rows fail at ss_hot, where the tool does not reach fc once the wiring is counted, flatness fails at every corner and power at ff_hot, and the start-up and hold rows have no bench yet. signoff/pending lists them. It has no least-area search, and the first sizing fails several of its sizing rules.

## First steps

- To read the block, start with doc/datasheet.rst: pins, supplies, the tuning procedure, every row of the specification at every corner with its margin, and the run that made it. `make datasheet` redraws it and its plots from the last `signoff run`.
- To size another target, run `rubiq size --fc FC --q Q` after `make fit-size` (or `make size` for the target in the design file), then `make` and `make test`. The fit of every candidate unit is made once and reused while its kit, corners, units and samples stay the same. The Q band of every rule is 0.8 to 1.2 times the target Q. A target that no size can hold is refused before the search, naming the rule, and where no size meets every rule `rubiq size` names every rule that failed with its count of candidates and the best figure reached. `make size-map` sizes the nine targets of doc/sizing.rst.
- The committed views are the xschem schematics and symbols in xschem/, the design files in design/, and the notes and plots in doc/. Layouts and netlists are built into build/ and never committed.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: the kit's DRC deck, LVS, extraction, the benches against the locked specification, and the planted faults |
| IHP SG13G2 kit under PDK_ROOT | layer map, xschem symbols, ngspice models |
| KLayout (Python module klayout) | drawing the layouts |
| xschem | netlisting the schematics |
| ngspice | the model fit, the boundary and model benches, and the decks that signoff runs |
| Magic, Netgen | run by signoff for LVS and extraction |

Only the last line of `signoff run`, SIGNOFF PASS, means signed off. SIGNOFF OPEN means that all that failed stands on the pending list (signoff/pending), which CI prints. Every package the brief names is served on this machine, so none is replaced.

## Status

The primitives and the block pass DRC, LVS and extraction with wire resistance in `signoff run signoff/gmc_biquad.toml`, whose verdict on a clean clone of commit 52e427c was SIGNOFF PASS; signoff/pending holds only the complex bandpass, which has no schematic or layout yet. The block is drawn at the sizes of `rubiq size` (0.3/0.6 um fingers at L = 0.25 um, 2823 um2), with supply straps, interdigitated halves and balanced coupling (doc/gmc_biquad.rst). Every binding row is met at the four locked corners (tt, ss_cold, ff_hot and ss_hot, where the tuned block draws 0.671 mW) and over the 30 mismatch samples, with both knobs tuned on the 2 mV regulator grid. VDDC must come up first: VDDQ must be held at 0 V, sinking up to 2 uA, until VDDC has reached its code, because with VDDQ up and VDDC at 0 V the block drives 120 to 272 uA out of its VDDC pin and pulls a VDDC regulator that cannot sink up to 0.71 V (doc/benches.rst, "Power-up order"). The die is tuned at whatever temperature it is at, and the controller then moves both knobs on a law that the tool fits over the tuning temperature and the tuned VDDC code (doc/sizing.rst). Tuned half way between the law's nodes at tt, ss and ff, Q stays between 9.28 and 10.82 over 25 C either side, and over 30 mismatch samples at ff tuned at -2.5 C between 9.09 and 10.90 (doc/benches.rst). The tuning controller must retune once the die has moved by 25 C: over the whole -40 C to 125 C range without retuning Q falls to 5.4 at ff (stretch row q_wide_low). The noise and two-tone benches run at every corner: the in-band input-referred noise misses its 500 uVrms stretch row at ff_hot (580 uVrms) and ss_hot, the tool's noise lies within 4% of .noise, and IIP3 is -8.4 dBV or better against -10 dBV. The planted faults are caught on every run. Each figure of the tool that signoff does not simulate again is compared at one point with a hand value or a second ngspice run (doc/model.rst), and the predicted spread of the tuned supplies lies within 13% of Monte Carlo runs of the block (doc/sizing.rst). The tool's own hold rules (`rubiq hold`) all pass. `signoff run signoff/gmc_biquad.toml --release` on a clone of commit a625ab9 (with the fit on four workers) ended SIGNOFF PASS and refused nothing; the missed stretch rows (noise at ff_hot and ss_hot, q_wide_low) are printed as notes. By the project's own rule no release is cut while signoff/pending holds the complex bandpass.
