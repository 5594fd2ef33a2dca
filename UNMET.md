# UNMET

Figures not yet met. CI prints this list; no release is cut while it holds a row.
Each row's first cell is the id that the checking test looks up. Its "measured"
cell carries the measured value of every point that misses the limit, as
`point=value` in backticks, rounded towards worse (src/unmet.rs). The check fails
when a point gets worse than its listed value, when a missed point is not listed,
and when a listed point is met (then its entry, or the row, must go).

| id | figure | limit | measured | why |
|----|--------|-------|----------|-----|
| `library-cells-built` | logic cells of spec [[cell]] that the library builds with every view (layout, Liberty, Verilog, chain bench) | all 5 listed cells | `built=1` of 5 (rs_ecrl_buf_1) | AND2, OR2, XOR2 and the merged full adder are drawn (layout, LEF, DRC, LVS, arrays) at the 22-track pitch but not yet characterized (Liberty, Verilog, chain bench: next issue) |
| `liberty-fo4-floor/rs_ecrl_buf_1` | max_capacitance of X and X_N (the largest load at which every transition of the pin stays within max_transition, 20 ns) against the FO4 floor | >= 4 x max(C(A), C(A_N)) + 1 fF (6.538 fF at ss -40 C) | `ss_n40C/X=5.9591` fF; X_N meets it at ss -40 C (6.5412 fF), and every other point meets it (tt -40 C 12.8 fF, ss 27 C 18.2 fF, 20 fF elsewhere) | the recovered output's fall_transition reaches 20 ns at 5.96 fF at ss -40 C (6.28 fF before the buffer was re-placed in issue 6: the X-X_N coupling fell from 0.40 to 0.30 fF and energy from 8.28 to 6.97 fJ at tt 27 C, and that coupling had helped the recovering fall, likely by pulling the other rail, the pFET's gate, below ground): the pFET that returns the charge to PC has its bulk at VPB = 1.8 V, and in the cold its body-raised threshold nearly turns it off near the 50 % point; a lower well bias (the peak detector, issue order 5) or a wider pull-up are the candidates |
