# rotary-slice: timing constraints of an ECRL block on the 4-phase power-clock.
# Values from the spec ([sdc], [power_clock]); a test compares them.
# Phase k is A/2 (1 - cos(2 pi f t - k pi/2)), f = 13.56 MHz: its 50 % rising
# crossing (start of evaluate) is the rising edge, its 50 % falling crossing
# (end of hold) the falling edge. Stage k of a pipeline runs on PCk.
create_clock -name PC0 -period 73.746 -waveform {18.437 55.310} [get_ports PC0]
create_clock -name PC1 -period 73.746 -waveform {36.873 73.746} [get_ports PC1]
create_clock -name PC2 -period 73.746 -waveform {55.310 92.183} [get_ports PC2]
create_clock -name PC3 -period 73.746 -waveform {73.746 110.620} [get_ports PC3]
# phase error between harvested clocks
set_clock_uncertainty 0.5 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
