# UNMET

Figures not yet met. CI prints this list; no release is cut while it holds a row.
Each row's first cell is the id that the checking test looks up. Its "measured"
cell carries the measured value of every point that misses the limit, as
`point=value` in backticks, rounded towards worse (src/unmet.rs). The check fails
when a point gets worse than its listed value, when a missed point is not listed,
and when a listed point is met (then its entry, or the row, must go).

| id | figure | limit | measured | why |
|----|--------|-------|----------|-----|
| `library-cells-built` | logic cells of spec [[cell]] that the library builds | all 5 listed cells | `built=1` of 5 (rs_ecrl_buf_1) | the others (AND2, OR2, XOR2, the full adder) come with the next issues |
