# The chain bench

`rotary sim chain` (src/bench) simulates every drawn logic cell on its own
extraction with parasitics, build/pex/<corner>/<cell>.spice, at the six CI
points (tt and ss at -40, 27 and 125 C), and `rotary sim report` writes its
figures into reports/<cell>.json and .md. `make sim` and `make report` do it for
every drawn logic cell, or for `CELL=<cell>`. The independent bench (src/indep)
measures the reported figures again with code of its own.

## The circuit

- Four copies of the cell, stage k on power-clock phase k, each phase a SIN
  source of its own: V_k = A/2 (1 - cos(2 pi f t - k pi/2)), A = 1.8 V,
  f = 13.56 MHz. VPB is DC at the clock peak.
- Stage k+1's first input pair (A, A_N) is stage k's first output pair (X or S).
- Every other input of every stage, and stage 0's first input, is an ideal
  dual-rail source on the phase before the stage's: P = bit x V_k-1,
  P_N = (1 - bit) x V_k-1, the bit switching at that phase's troughs.
- Every output pair that drives no stage (stage 3's first output, and every
  other output of every stage, such as the adder's CO) drives the first input
  pair of a copy of the cell on the next phase whose other inputs are held at
  the values under which its outputs follow A: AND2 B=1, OR2 and XOR2 B=0, the
  adder B=0 CI=1 (spec `[energy].comparison_load`). So every cell drives one
  copy of itself.
- The chain holds no comparison load. The FO4 energy (spec
  `[energy].comparison_load`) is the energy bench's, `rotary sim energy`
  (src/bench/energy.rs), on a circuit of its own at every CI point, beside
  the kit cell of the same function and against the power-clock's ramp time:
  docs/energy.md. `rotary sim report` runs both benches and writes both.

## The stimulus

`src/bench/stimulus.rs` designs each cell's input vectors, stage by stage and
cycle by cycle, and `rotary sim plan` writes them into
tests/cases/sim/<cell>_chain.txt, which the bench and the independent bench
read (a test designs them again and compares):

- the middle stage (stage 2) holds whole periods of the de Bruijn sequence over
  the cell's input vectors (every ordered pair of vectors once per period,
  spec `[energy].data_pattern`) in its energy window, after the spec's two
  settling cycles: two periods of 0011 for the buffer, one of 16 vectors for
  the two-input cells, one of 64 for the adder;
- every stage sees every ordered pair of its input vectors somewhere in the run.

A stage's first input is what the stage before computes, so not every stage's
vectors can be chosen. In the window, stages 1, 0 and 3 take a sequence
through the vectors their neighbours allow in which no pair repeats, found by
a depth-first search with a work limit of 200,000 nodes; a stage for which none
exists runs on after the window (a greedy choice, two steps of look-ahead)
until it has every pair. The AND2's and OR2's stage 3 cannot have it within the
window: its first input is 1 in only 4 of the 16 window cycles (the AND of the
middle stage's vectors), and a de Bruijn period needs 8.

| cell | cycles | window |
|------|-------:|-------:|
| rs_ecrl_buf_1 | 10 | 2..10 |
| rs_ecrl_and2_1 | 39 | 2..18 |
| rs_ecrl_or2_1 | 38 | 2..18 |
| rs_ecrl_xor2_1 | 18 | 2..18 |
| rs_ecrl_fa_1 | 66 | 2..66 |

(`rotary sim plan`, commit of this document.)

## What is checked and reported

- Function: every output pair of every stage is read at its crest in every cycle, as a 1 when its true rail is ahead
  by more than A/2, a 0 when its complement is, and invalid otherwise, and
  compared with the spec's function of the stage's input vector. Any difference
  fails the run and names the copy, output, cycle and vector. A cell that has a
  Verilog model (the characterized cells) is also compared with it.
- Swing (spec `[swing]`): the lowest high rail and the highest low rail at the
  crest, and the lowest tracking margin from the crest to the end of hold, over
  every output pair, checked copy and cycle; judged as the figure
  ecrl-swing/<cell>. The report gives the same levels and margin of the middle
  stage (the cell driven by a cell, driving one copy of itself), which the
  independent bench measures again.
- Energy FO1: the middle stage's power-clock source plus its share of the VPB
  source, over the window, per cycle. (Energy FO4: the energy bench's,
  docs/energy.md.)
- pc_to_x: PC's 50 % rising crossing to the middle stage's first output's, over
  the window's cycles where that output rises from low.

## The figures at the comparison point

From reports/<cell>.json (`rotary sim report`, commit 4111937, when the chain
still held the comparison load), tt 27 C, energy per cycle in fJ; the FO4
figures of today's reports are the energy bench's (docs/energy.md):

| cell | FO1 | FO4 (the comparison load) | pc_to_x (ns) |
|------|----:|----:|----:|
| rs_ecrl_buf_1 | 6.802 | 12.396 | 1.375 |
| rs_ecrl_and2_1 | 4.998 | 8.999 | 1.446 |
| rs_ecrl_or2_1 | 4.991 | 8.608 | 1.525 |
| rs_ecrl_xor2_1 | 5.303 | 11.496 | 2.060 |
| rs_ecrl_fa_1 | 24.278 | 55.499 | 3.105 |

Issue 15 of the project quotes FO4 energies of the same extracted
cells from a bench that shares no code with the project: 13.29, 9.24, 8.90,
11.67 and 55.79 fJ. Ours are 0.5 % (the adder) to 6.7 % (the buffer) lower;
that bench's drive and load are not known here in detail, so the difference is
noted, not explained. Every cell at every point is in its report, with the
swing margins and the energy of each window cycle.

## Step

The runs take a largest step of 300 ps (`bench::MAX_STEP_S`), ngspice's KLU
solver, and time points every 100 ps from 0.5 ns before to 8 ns after PC's
50 % rising crossing in each cycle where pc_to_x is measured (`chain::EDGE_*`).
Measured on the buffer at the six points against the same runs at a largest
step of 20 ps (`rotary sim chain --cell rs_ecrl_buf_1`, with `MAX_STEP_S` edited
for the 20 and 100 ps rows, on the code of commit bc71ee3's parent, before the
edge time points; the last row with them, at bc71ee3):

| largest step | energy FO1, worst difference | pc_to_x, worst difference |
|-------------:|-----------------------------:|--------------------------:|
| 100 ps | 0.18 % (tt -40 C) | 0.13 % (tt 125 C) |
| 300 ps | 0.69 % (ss -40 C) | 3.5 % (tt 125 C, 0.147 against 0.152 ns) |
| 300 ps with the edge time points (50 ps) | 0.8 % (ss -40 C) | 0.2 % (tt 125 C) |
| 300 ps, time points every 100 ps, figures read from the waveforms (commit 6341f4d; tt 27, tt 125 and ss -40 C only) | 0.42 % (tt 27 C, low) | 0.2 % (tt 125 C) |

The crossings are interpolated between time points, which is what the edge time
points mend; the energy differences come from the cycles where the outputs flip,
and stay under 1 %. On the full adder over ten cycles at tt 27 C with the
comparison load, a largest step of 300 ps gave the middle stage's energy within
0.06 % of 100 ps and the comparison load's within 0.01 %, in 42 s of analysis
against 120 s; KLU took 15 % less time than ngspice's default solver with the
same energy to 0.05 % (ngspice runs by hand on the run folder's deck, `.option
acct`).

## Cost

A cell's runs at one corner share one ngspice run when they differ in their
temperature alone (`option temp=` before each transient): the kit's models,
which take about 6 s of CPU to load, load once per corner. The buffer's six
points took 60 CPU-s as six runs and 22 CPU-s as two, with the same figures
(`rotary sim chain --cell rs_ecrl_buf_1`, on commit 4a76ef2 and on its
parent). Since then the decks load only the FET part of the kit's library
(docs/liberty.md, "Netlist, models, temperature"), which loads in 1.0 s instead
of 6.0 s (2026-12-20), with the same values. The figures below were measured before both.

CPU seconds (user), measured on this machine with other work running beside
it (so upper bounds), with the code of commit 930b02a's parent and the same
chain:

| run | CPU s |
|-----|------:|
| `cargo test --release --test sim_chain`: every drawn logic cell at the six points, without the comparison load | 988 |
| `rotary sim report --cell rs_ecrl_buf_1` (six points, the comparison load at tt 27 C) | 70 |
| the same for rs_ecrl_xor2_1 | 102 |
| the same for rs_ecrl_and2_1 | 105 |
| the same for rs_ecrl_or2_1 | 100 |
| the same for rs_ecrl_fa_1 | 1062 |
| `rotary sim chain --cell rs_ecrl_fa_1 --corner ss --temp -40` (one point, 9 copies of the adder over 66 cycles) | 138 |
| `rotary sim chain --cell rs_ecrl_fa_1 --corner tt --temp 27 --fo4` (20 copies) | 437 |

The full adder is most of it: nine copies (four stages, five held loads) over
its 66 cycles, where the buffer's run has five copies over 10. The comparison
load added eleven copies at tt 27 C when the chain held it (the rows above
with it); it is now the energy bench's (docs/energy.md, with its own cost).
