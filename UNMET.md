# UNMET

Figures not yet met. CI prints this list; no release is cut while it holds a row.
Each row's first cell is the id that the checking test looks up.

| id | figure | limit | measured | why |
|----|--------|-------|----------|-----|
| `ecrl-swing-end-of-hold/rs_ecrl_buf_1` | ECRL output high level at the end of hold (the stage's SDC falling edge, 3T/4 + kT/4), tt and ss at -40, 27, 125 C | high >= 0.9 x 1.8 V = 1.62 V, low <= 0.18 V (spec [swing]) | high 0.905 to 0.917 V, low <= 0.0 V (reports/rs_ecrl_buf_1.md); at the crest 1.800 V and 0.000 V | the sine power-clock is itself at half its amplitude at its 50 % falling crossing and an ECRL output follows its clock, so no ECRL gate can reach 0.9 of the amplitude there; the limit needs the user's decision on where "end of hold" lies for a sine clock (at the crest every point meets it) |
| `liberty-max-transition/rs_ecrl_buf_1` | fall_transition of X/X_N in recovery (falling_edge arc of PC), loads up to max_capacitance | <= 20 ns (spec [liberty].max_transition_ns) | 24.3 ns at tt -40 C, 49.3 ns at ss -40 C, 20.5 ns at ss 27 C, at 20 fF (tt -40 C also 20.4 ns at 14 fF); within the limit at every other point | in recovery the output discharges through the pFET whose source is the output and whose bulk sits at VPB = 1.8 V: in the cold its body-raised threshold nearly turns it off near the 50 % point, so heavy loads lag the clock; doubling the pull-up width (0.84 um, tried on the ss extraction) brings ss -40 C at 20 fF from 49.3 to 31.1 ns, still over; a lower well bias (the peak detector) or a smaller max_capacitance are the other candidates |
