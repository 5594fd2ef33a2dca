# UNMET

What the request asks for and the library does not meet yet. CI prints this
list; no release is cut while it holds a row. Each row's first cell is the id
that a test looks up (src/unmet.rs).

- A figure that is measured and missed carries, in its "measured" cell, the
  measured value of every point that misses the limit, as `point=value` in
  backticks, rounded towards worse. Its check fails when a point gets worse
  than its listed value, when a missed point is not listed, and when a listed
  point is met (then its entry, or the row, must go): a ratchet.
- What is not made yet says so in its "measured" cell: "not built" (a cell or
  macro of the spec: `cell/<name>`, `macro/<name>`), "not planted" (a fault of
  spec [[fault]]: `fault/<name>`) or "not measured" (a figure of the request
  that no test measures yet). tests/infra_unmet.rs fails when a cell, macro or
  fault of the spec is neither made nor listed, or listed although made.
- A speed figure of spec [benchmarks] is measured by a benchmark, never by a
  timed test: its row names the command and the commit of the measurement.

| id | figure | limit | measured | why |
|----|--------|-------|----------|-----|
| `library-cells-built` | cells of spec [[cell]] that the library builds with every view of their kind (logic: layout, Liberty, Verilog, chain bench; the tap: layout, LEF, Liberty entry, Verilog) | all 22 listed cells | `built=2` of 22 (rs_tap_1, rs_ecrl_buf_1) | one row per cell below (`cell/<name>`); AND2, OR2, XOR2 and the merged full adder are drawn (layout, LEF, DRC, LVS, arrays) and simulated on their extraction (chain bench) but not yet characterized (Liberty, Verilog: later issues); the _lvt option, the peak detector, the PAL cells and shaper and the CEPAL cells are not drawn yet |
| `liberty-fo4-floor/rs_ecrl_buf_1` | max_capacitance of X and X_N (the largest load at which every transition of the pin stays within max_transition, 20 ns) against the FO4 floor | >= 4 x max(C(A), C(A_N)) + 1 fF (6.8756 fF at ss -40 C, C(A_N) = 1.4689 fF) | `ss_n40C/X=5.1171` `ss_n40C/X_N=5.5581` fF; every other point meets it (tt -40 C 11.96 fF, ss 27 C 17.2 fF, 20 fF elsewhere, against floors of 6.24 to 6.87 fF) | the recovered output's fall_transition reaches 20 ns at 5.12 fF at ss -40 C. The VGND mesh (src/cells/shield.rs) made this miss larger, as a trade for energy: it was 5.9531 (X) and 6.5388 fF (X_N) against a floor of 6.5392 fF. The coupling that drags a floating rail below ground, which the mesh cuts to save energy, also drives the pull-up that returns the other rail's charge (X_N is the gate of X's pull-up), and the mesh adds capacitance to ground on the inputs, which raises the floor (C(A_N) 1.3848 -> 1.4689 fF). Underneath: the pFET that returns the charge to PC has its bulk at VPB = 1.8 V, and in the cold its body-raised threshold nearly turns it off near the 50 % point; a lower well bias (the peak detector, issue order 5) or a wider pull-up are the candidates (a wider pull-up costs energy: 0.55 um pull-ups raised the buffer's FO4 energy at tt 27 C by 14 %, docs/energy.md) |
| `cell/rs_ecrl_and2_1` | rs_ecrl_and2_1 with every view of its kind | built | not built: drawn (layout, LEF, both DRCs, LVS, arrays) and simulated on its extraction (chain bench, report); the characterizer applies to it (`rotary lib characterize --cell rs_ecrl_and2_1 --out <file>`, measured at tt 27 C only), but it has no committed Liberty, no Verilog model, no independent-bench coverage of its Liberty and no chain check against a model | issue 17: a Verilog model per cell (function from the spec, numbers from the Liberty), the independent bench for several inputs, and the CPU to regenerate it in CI (below, `charz-cpu/2-input`: about 200 s a point, 12 points for the two cells) |
| `cell/rs_ecrl_or2_1` | rs_ecrl_or2_1 with every view of its kind | built | not built: drawn (layout, LEF, both DRCs, LVS, arrays) and simulated on its extraction (chain bench, report); the characterizer applies to it (`rotary lib characterize --cell rs_ecrl_or2_1 --out <file>`, measured at tt 27 C only), but it has no committed Liberty, no Verilog model, no independent-bench coverage of its Liberty and no chain check against a model | issue 17: a Verilog model per cell (function from the spec, numbers from the Liberty), the independent bench for several inputs, and the CPU to regenerate it in CI (below, `charz-cpu/2-input`: about 200 s a point, 12 points for the two cells) |
| `cell/rs_ecrl_xor2_1` | rs_ecrl_xor2_1 with every view of its kind | built | not built: drawn (layout, LEF, both DRCs, LVS, arrays) and simulated on its extraction (chain bench, report); no Liberty, no Verilog model | characterization of XOR2 and the adder (issue 18) |
| `cell/rs_ecrl_fa_1` | rs_ecrl_fa_1 with every view of its kind | built | not built: drawn (layout, LEF, both DRCs, LVS, arrays) and simulated on its extraction (chain bench, report); no Liberty, no Verilog model | characterization of XOR2 and the adder (issue 18) |
| `cell/rs_ecrl_lvt_buf_1` | rs_ecrl_lvt_buf_1 (the request's low-amplitude option: pull-down tree in nfet_01v8_lvt) with every view | built | not built: no hand schematic, no drawing | the generator draws the nfet_01v8 tree only; the _lvt cells come after the ECRL cells pass every gate |
| `cell/rs_ecrl_lvt_and2_1` | rs_ecrl_lvt_and2_1 (the request's low-amplitude option: pull-down tree in nfet_01v8_lvt) with every view | built | not built: no hand schematic, no drawing | the generator draws the nfet_01v8 tree only; the _lvt cells come after the ECRL cells pass every gate |
| `cell/rs_ecrl_lvt_or2_1` | rs_ecrl_lvt_or2_1 (the request's low-amplitude option: pull-down tree in nfet_01v8_lvt) with every view | built | not built: no hand schematic, no drawing | the generator draws the nfet_01v8 tree only; the _lvt cells come after the ECRL cells pass every gate |
| `cell/rs_ecrl_lvt_xor2_1` | rs_ecrl_lvt_xor2_1 (the request's low-amplitude option: pull-down tree in nfet_01v8_lvt) with every view | built | not built: no hand schematic, no drawing | the generator draws the nfet_01v8 tree only; the _lvt cells come after the ECRL cells pass every gate |
| `cell/rs_ecrl_lvt_fa_1` | rs_ecrl_lvt_fa_1 (the request's low-amplitude option: pull-down tree in nfet_01v8_lvt) with every view | built | not built: no hand schematic, no drawing | the generator draws the nfet_01v8 tree only; the _lvt cells come after the ECRL cells pass every gate |
| `cell/rs_peakdet_1` | rs_peakdet_1, the diode-connected peak detector that biases the pFET wells, with its DC and transient test | built | not built: no schematic, no drawing, no DC or transient test | build order 5 of the request; the generator has no drawing for a cell of kind bias |
| `cell/rs_pal_buf_1` | rs_pal_buf_1 (2-phase PAL) with every view and its datasheet swing | built | not built: no schematic, no drawing | the request's next release; the generator draws ECRL only |
| `cell/rs_pal_and2_1` | rs_pal_and2_1 (2-phase PAL) with every view and its datasheet swing | built | not built: no schematic, no drawing | the request's next release; the generator draws ECRL only |
| `cell/rs_pal_or2_1` | rs_pal_or2_1 (2-phase PAL) with every view and its datasheet swing | built | not built: no schematic, no drawing | the request's next release; the generator draws ECRL only |
| `cell/rs_pal_xor2_1` | rs_pal_xor2_1 (2-phase PAL) with every view and its datasheet swing | built | not built: no schematic, no drawing | the request's next release; the generator draws ECRL only |
| `cell/rs_pal_fa_1` | rs_pal_fa_1 (2-phase PAL) with every view and its datasheet swing | built | not built: no schematic, no drawing | the request's next release; the generator draws ECRL only |
| `cell/rs_pal_shaper_1` | rs_pal_shaper_1, the signal shaper that removes the negative half-wave, with its DC and transient test | built | not built: no schematic, no drawing | the request's next release |
| `cell/rs_cepal_inv_1` | rs_cepal_inv_1 (CEPAL) with every view and its datasheet swing | built | not built: no schematic, no drawing | the request's next release |
| `cell/rs_cepal_nand2_1` | rs_cepal_nand2_1 (CEPAL) with every view and its datasheet swing | built | not built: no schematic, no drawing | the request's next release |
| `cell/rs_cepal_or2_1` | rs_cepal_or2_1 (CEPAL) with every view and its datasheet swing | built | not built: no schematic, no drawing | the request's next release |
| `cell/rs_cepal_nor2_1` | rs_cepal_nor2_1 (CEPAL) with every view and its datasheet swing | built | not built: no schematic, no drawing | the request's next release |
| `macro/rs_ecrl_add4` | the 4-bit ripple-carry adder tiled from the slices, with a LEF abstract, DRC and LVS clean merged, its extraction computing A + B + CI over every input vector | built | not built | build order 6 of the request; needs the adder and the buffer with every view |
| `macro/rs_ecrl_alu8` | the 8-bit ALU slice (INV, OR, XOR, AND, add, subtract) | built | not built | the request's next release |
| `fault/peakdet_diode_removed` | the peak detector's diode connection removed, caught by its DC and transient test | planted and caught | not planted: rs_peakdet_1 is not built | with the peak detector |
| `energy-vs-kit/rs_ecrl_buf_1` | energy per cycle beside the kit cell of spec [energy].kit_same_function at the comparison point (tt 27 C), both extracted, FO4, ours on the sine power-clock, the kit cell at 1.8 V DC (docs/energy.md) | kit / ours >= kit_energy_ratio_min (`gate`, 1.0) and >= kit_energy_ratio_target (`target`, 1.5) | `target=1.2709` (kit / ours): ours 9.2583 fJ, the kit's buf_1 11.7669 fJ; the gate is met (it was missed at 0.9504) | the VGND mesh (src/cells/shield.rs, docs/slice.md) cut the pair couplings that drag the floating low rail below ground; what is left is mostly the cross-coupled pair's own wiring, and the crowbar it causes in the cycles that flip the pair (docs/energy.md, "Where the energy goes"). Sizing (minimum is best within 1.5 %) and the placement objectives tried did not close the gap. Measured by the energy bench (`rotary sim report --cell <cell>` at 7519db9, reports committed in c68bec6) and again by the independent bench in tests/sim_energy.rs |
| `energy-vs-kit/rs_ecrl_and2_1` | energy per cycle beside the kit cell of spec [energy].kit_same_function at the comparison point (tt 27 C), both extracted, FO4, ours on the sine power-clock, the kit cell at 1.8 V DC (docs/energy.md) | kit / ours >= kit_energy_ratio_min (`gate`, 1.0) and >= kit_energy_ratio_target (`target`, 1.5) | `target=1.3507` (kit / ours): ours 5.9611 fJ, the kit's and2_1 8.0519 fJ; the gate is met (it was missed at 0.8955) | the VGND mesh (src/cells/shield.rs, docs/slice.md) cut the pair couplings that drag the floating low rail below ground; what is left is mostly the cross-coupled pair's own wiring, and the crowbar it causes in the cycles that flip the pair (docs/energy.md, "Where the energy goes"). Sizing (minimum is best within 1.5 %) and the placement objectives tried did not close the gap. Measured by the energy bench (`rotary sim report --cell <cell>` at 7519db9, reports committed in c68bec6) and again by the independent bench in tests/sim_energy.rs |
| `energy-vs-kit/rs_ecrl_or2_1` | energy per cycle beside the kit cell of spec [energy].kit_same_function at the comparison point (tt 27 C), both extracted, FO4, ours on the sine power-clock, the kit cell at 1.8 V DC (docs/energy.md) | kit / ours >= kit_energy_ratio_min (`gate`, 1.0) and >= kit_energy_ratio_target (`target`, 1.5) | `target=1.3428` (kit / ours): ours 5.9397 fJ, the kit's or2_1 7.9763 fJ; the gate is met (it was missed at 0.9278) | the VGND mesh (src/cells/shield.rs, docs/slice.md) cut the pair couplings that drag the floating low rail below ground; what is left is mostly the cross-coupled pair's own wiring, and the crowbar it causes in the cycles that flip the pair (docs/energy.md, "Where the energy goes"). Sizing (minimum is best within 1.5 %) and the placement objectives tried did not close the gap. Measured by the energy bench (`rotary sim report --cell <cell>` at 7519db9, reports committed in c68bec6) and again by the independent bench in tests/sim_energy.rs |
| `energy-vs-kit/rs_ecrl_fa_1` | energy per cycle beside the kit cell of spec [energy].kit_same_function at the comparison point (tt 27 C), both extracted, FO4, ours on the sine power-clock, the kit cell at 1.8 V DC (docs/energy.md) | kit / ours >= kit_energy_ratio_min (`gate`, 1.0) and >= kit_energy_ratio_target (`target`, 1.5) | `target=1.4133` (kit / ours): ours 47.4884 fJ, the kit's fa_1 67.1196 fJ; the gate is met (it was 1.2099) | the VGND mesh (src/cells/shield.rs) cut the pair couplings (CO-CO_N 0.660 -> 0.270 fF, A-A_N 0.435 -> 0.184), but it also adds capacitance to ground on the adder's long inputs, which costs energy here (their capacitance to ground scaled by 0.7 in the extraction: 43.31 fJ); a lighter variant, VGND straps and one met1 run per track, gave 45.53 fJ and was worse for the four other cells (docs/energy.md). The one-strip template keeps the adder's inputs 18.7 um long; the pull-down trees in two strips were not tried. Measured by the energy bench (`rotary sim report --cell rs_ecrl_fa_1` on the layout of 7519db9, report committed in b2f4996) and again by the independent bench in tests/sim_energy.rs |
| `liberty-extra-corners` | Liberty at ff, sf and fs at -40, 27 and 125 C (`make liberty-extra`) | every point characterized | not measured by a test (CI runs tt and ss only); `make liberty-extra` at f1248af (2026-12-20) wrote 8 of 9 points: ff and fs at -40, 27 and 125 C and sf at 27 and 125 C (files in build/liberty, not committed); sf -40 C stops: X does not rise through 50 % of the amplitude in cycles 6 and 7 of the delay run (the second and third 1 in a row: it did not recover below 50 % after the cycle before, so there is no rising crossing) and X_N does not fall through 50 % in cycle 8, at 0.5 fF already | the cell does not recover in time at slow nFETs and fast pFETs in the cold: the pFET that returns the charge into the falling PC turns off above 50 % of the amplitude (its bulk is at VPB = 1.8 V). The characterizer refuses to tabulate a crossing that does not exist rather than write one of another cycle. A lower well bias (the peak detector) or a wider pull-up are the candidates, as for `liberty-fo4-floor` |
| `charz-cpu/2-input` | characterization CPU time of a 2-input cell at one corner and temperature (spec [benchmarks].charz_cpu_s_per_cell_point_max) | <= 60 s | `rs_ecrl_and2_1/tt_027C=190` `rs_ecrl_or2_1/tt_027C=218` s | measured by a benchmark, never a timed test: `rotary lib characterize --cell rs_ecrl_and2_1 --corner tt --temp 27 --out <file>` (then or2) at 7f2487a, user CPU by /usr/bin/time, on the 8-core machine of 2026-12-20 with other runs beside it (docs/liberty.md, "Cost and accuracy"). Of AND2's 189 s the delay run took 66 s (66 cycles of the de Bruijn pattern at 7 loads) and the constraint run the rest: 64 searches (4 rails x 4 kinds x 2 histories x 2 loads) of 8.8 transients each on average, about 0.22 s a transient at a 50 ps step. A coarser step or ngspice's own step control was measured and refused (each moved a hold by up to 4.8 %), and copies in one transient cost as much CPU as the transients they replace (docs/liberty.md); what is left is the number of transients |
| `place-wall/rs_ecrl_fa_1` | wall time of the adder's placement at the library pitch (22 tracks), answer cache empty, each back end (spec [benchmarks].place_wall_s_max) | <= 10 s | `z3=137` `cpsat=116` s | measured by a benchmark, never a timed test (no test measures it again): `make cell CELL=rs_ecrl_fa_1 PITCH=22 BACKEND=z3` (then `cpsat`) in a fresh clone of 733fd8c with build/cache removed before each, on 2 cores (taskset -c 6,7) of the machine of 2026-12-19, wall time by /usr/bin/time. That machine is slower than the one of 2026-12-18, where the same z3 placement (its code unchanged since) took 91 s and CP-SAT 182 s at cd29103; CP-SAT's descent steps have run on a tenth of the work limit without presolve since 3f4b233 (docs/slice.md). Issue 18 asks for the adder's placement within the limit |
