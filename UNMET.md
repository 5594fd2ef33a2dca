# UNMET

Figures not yet met. CI prints this list; no release is cut while it holds a row.
Each row's first cell is the id that the checking test looks up. Its "measured"
cell carries the measured value of every point that misses the limit, as
`point=value` in backticks, rounded towards worse (src/unmet.rs). The check fails
when a point gets worse than its listed value, when a missed point is not listed,
and when a listed point is met (then its entry, or the row, must go).

| id | figure | limit | measured | why |
|----|--------|-------|----------|-----|
| `library-cells-built` | cells of spec [[cell]] that the library builds with every view of their kind (logic: layout, Liberty, Verilog, chain bench; the tap: layout, LEF, Liberty entry, Verilog) | all 22 listed cells | `built=2` of 22 (rs_tap_1, rs_ecrl_buf_1) | AND2, OR2, XOR2 and the merged full adder are drawn (layout, LEF, DRC, LVS, arrays) and simulated on their extraction (chain bench) but not yet characterized (Liberty, Verilog: later issues); the _lvt option, the peak detector, the PAL cells and shaper and the CEPAL cells are not drawn yet |
| `liberty-fo4-floor/rs_ecrl_buf_1` | max_capacitance of X and X_N (the largest load at which every transition of the pin stays within max_transition, 20 ns) against the FO4 floor | >= 4 x max(C(A), C(A_N)) + 1 fF (6.5392 fF at ss -40 C, C(A_N) = 1.3848 fF) | `ss_n40C/X=5.9531` `ss_n40C/X_N=6.5388` fF; every other point meets it (tt -40 C 12.7 fF, ss 27 C 18.1 fF, 20 fF elsewhere) | the recovered output's fall_transition reaches 20 ns at 5.95 fF at ss -40 C. At the 22-track pitch (7.48 um, was 24 and 8.16 um) the buffer keeps its width (2.38 um) and its wiring capacitance falls with the shorter cell: X to ground 0.556 -> 0.509 fF, X-X_N coupling 0.297 -> 0.284 fF, energy 6.97 -> 6.83 fJ at tt 27 C; X's fall at 20 fF at ss -40 C went from 54.0 to 54.5 ns, so X's max_capacitance fell from 5.9591 to 5.9531 fF and X_N's from 6.5412 to 6.5388 fF, while the floor rose from 6.5380 to 6.5392 fF (C(A_N) 1.3845 -> 1.3848 fF): X_N misses again, by 0.0004 fF. This is the direction seen when the buffer was re-placed in issue 6 (coupling 0.40 -> 0.30 fF, X's max_capacitance 6.28 -> 5.96 fF): the X-X_N coupling helps the recovering fall, likely by pulling the other rail, the pFET's gate, below ground. The cause underneath: the pFET that returns the charge to PC has its bulk at VPB = 1.8 V, and in the cold its body-raised threshold nearly turns it off near the 50 % point; a lower well bias (the peak detector, issue order 5) or a wider pull-up are the candidates |
