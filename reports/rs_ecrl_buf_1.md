# rs_ecrl_buf_1: measured figures

Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the
extracted netlist with parasitics; the same figures are in the JSON beside this file.

| corner | temp (C) | amplitude (V) | swing_v (V) | energy (fJ/cycle) | pc_to_x (ns) |
|--------|---------:|--------------:|------------:|------------------:|-------------:|
| tt | -40 | 1.800 | 0.9132 | 10.4524 | 2.7413 |
| tt | 27 | 1.800 | 0.9349 | 8.2487 | 1.5278 |
| tt | 125 | 1.800 | 1.0082 | 2.9798 | 0.1856 |
| ss | -40 | 1.800 | 0.9196 | 8.4472 | 3.8300 |
| ss | 27 | 1.800 | 0.9327 | 9.9687 | 2.6523 |
| ss | 125 | 1.800 | 1.0048 | 4.3175 | 0.9868 |

## Definitions

- The bench: 4 copies of rs_ecrl_buf_1 in a chain, stage k on power-clock phase k, each phase its own source
  SIN(0.90 0.90 13560000 0 0 -90-90k) (a 73.746 ns period, 0 to 1.80 V), a 5th copy loading stage 3 so that
  every cell drives one copy of itself, VPB DC 1.80 V (the clock peak). The input is an ideal phase-3
  dual-rail signal: A = bit * V_3, A_N = (1 - bit) * V_3 over each V_3 pulse, bits from
  tests/cases/sim/chain_bits.txt (two settling cycles, two periods of the de Bruijn pattern 0011,
  then fixed-seed random bits).
- swing_v: the lowest level of the high output rail minus the highest level of the low output rail
  (of X and X_N, whichever holds the 1 and the 0) at the end of hold of each stage: its SDC falling
  edge, the 50 % falling crossing of its phase (3T/4 + kT/4 + nT), taken over all four stages and
  every cycle. At that instant the phase itself is at half the amplitude, so the high rail cannot
  exceed about half of it; the levels at the crest are listed below for comparison.
- energy_fj_per_cycle: the energy of one cell per power-clock cycle in the chain where each cell
  drives one copy of itself: the integral of v*i of its own power-clock source plus its share of
  the bias source (the VPB source's integral divided by the 5 cells on it), over whole
  periods of the de Bruijn data pattern (0011 for one input) after 2 settling cycles, on the sine
  4-phase 13.56 MHz power-clock with VPB at the clock peak; measured on stage 2 (a middle
  stage), over its cycles 2 to 10 (two pattern periods), divided by 8.
- pc_to_x_ns: from the 50 % rising crossing of the power-clock to the 50 % rising crossing of X
  (50 % of the amplitude) at stage 2, which drives one copy of itself; the mean over the
  cycles of the energy window where X rises from low (its data changes from 0 to 1). Where X
  was already high the cycle before, it starts from the level it kept after recovery (about one
  pFET threshold) and reaches 50 % sooner; that mean is listed below (informative).

## Netlist and models

- tt -40 C: netlist build/pex/tt/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 27 C: netlist build/pex/tt/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 125 C: netlist build/pex/tt/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- ss -40 C: netlist build/pex/ss/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 27 C: netlist build/pex/ss/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 125 C: netlist build/pex/ss/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss

## Levels (informative)

Rails over every stage and cycle. Swing limit at the end of hold (spec [swing]): high rail >= 1.620 V,
low rail <= 0.180 V.

| corner | temp (C) | end of hold: lowest high (V) | highest low (V) | crest: lowest high (V) | highest low (V) | crest swing (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |
|--------|---------:|------:|------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | 0.9087 | -0.0045 | 1.7998 | 0.0000 | 1.7998 | 10.4806 | -0.0281 | 1.4807 |
| tt | 27 | 0.9066 | -0.0283 | 1.8000 | 0.0006 | 1.7994 | 8.2753 | -0.0267 | 0.6443 |
| tt | 125 | 0.9053 | -0.1029 | 1.8000 | 0.0000 | 1.8000 | 2.9901 | -0.0103 | 0.1664 |
| ss | -40 | 0.9168 | -0.0028 | 1.7997 | -0.0001 | 1.7998 | 8.4747 | -0.0275 | 1.9273 |
| ss | 27 | 0.9110 | -0.0218 | 1.7999 | 0.0001 | 1.7997 | 9.9979 | -0.0292 | 1.3557 |
| ss | 125 | 0.9081 | -0.0967 | 1.8000 | 0.0016 | 1.7984 | 4.3335 | -0.0160 | 0.4036 |

Energy of the middle stage's power-clock source in each cycle of the window (fJ), with the bit it
holds (cycles 2 to 9): the cell loses little while its data repeats and most of its energy
when the data changes.

| corner | temp (C) | 2: 1 | 3: 1 | 4: 0 | 5: 0 | 6: 1 | 7: 1 | 8: 0 | 9: 0 |
|--------|---------:|------:|------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | 12.553 | 0.358 | 28.670 | 0.293 | 12.554 | 0.358 | 28.670 | 0.390 |
| tt | 27 | 14.279 | 0.448 | 17.981 | 0.365 | 14.279 | 0.448 | 17.981 | 0.420 |
| tt | 125 | 4.929 | 0.703 | 5.750 | 0.616 | 4.929 | 0.703 | 5.750 | 0.540 |
| ss | -40 | 9.622 | 0.437 | 23.418 | 0.371 | 9.627 | 0.437 | 23.418 | 0.466 |
| ss | 27 | 13.176 | 0.504 | 25.861 | 0.395 | 13.176 | 0.504 | 25.861 | 0.507 |
| ss | 125 | 7.258 | 0.705 | 8.782 | 0.590 | 7.258 | 0.705 | 8.782 | 0.587 |
