# The slice template

Every cell of rotary-slice is a piece of a **bit-slice**: a row of cells, one per
pipeline stage, that carries one bit of a datapath from left to right. Bits stack
one row above the other. There are no standard-cell rows, no VPWR and no power ring:
the supply of an adiabatic gate is its power-clock.

The numbers below are the ones the generator draws with
(`src/cells/template.rs`); the pictures are the generated layout itself, rendered
from `build/gds` by `flow/klayout/render_png.py`.

![rs_ecrl_buf_1 between two taps](slice_taps.png)

*`rs_ecrl_buf_1_taps`: tap | buffer | tap. Green hatch: n-well; solid green:
diffusion and taps; red: poly; purple: li1; blue: met1; orange: met2; black: contacts.*

## Pitch

| quantity | value |
|---|---|
| track | 0.34 um (spec `[slice].track_um`) |
| pitch | **22 tracks = 7.48 um**, the same for every cell of the library: the smallest at which every cell places and draws clean (the merged full adder sets it, below) |
| track t | centre line at y = 0.17 + 0.34 t um from the cell's bottom edge |
| cell width | a whole number of tracks; the LEF `SITE rs_slice` is 0.34 x 7.48 um |

## What each track carries

| tracks | layer | use |
|---|---|---|
| 0 | met1 | **VGND** rail (0.28 um wide, y 0.03..0.31), full cell width; nFET sources drop onto it through li1 and mcon |
| 1-3 | diff, li1 | pull-down strip: the nfet_01v8 (or nfet_01v8_lvt) tree, n+ diffusion from y = 0.30 um, up to W = 0.95 um |
| 4-14 | li1 and met1 | **data band**: 11 tracks on each of li1 and met1 (gate pads, cross-couplings, tree nodes, inputs and outputs); every grid place the routing leaves free, from track 2 up, holds the **VGND mesh** (below) |
| 15 | - | margin between the highest gate pad and the p+ strip (licon.14; licon.9 + nsd.5a, 0.235 um, binds); only the pin bars of window pair 2's complement reach onto it, at the cell edges |
| 15-16 | diff, li1 | pull-up strip: the cross-coupled pfet_01v8, p+ diffusion from y = 5.250 um (licon.9 + nsd.5a above the highest pad licon), in the n-well |
| 16 | met2 | **VPB**, the n-well bias (its own met2 track; never shared with VGND, which is met1 on track 0) |
| 17, 18, 19, 20 | met2 | **PC0, PC1, PC2, PC3**, the four ECRL power-clock phases; 2-phase PAL/CEPAL use PC0 and PC1 (tracks 17, 18) |
| 21 | - | free: keeps 0.17 um between this bit's n-well and the next bit's n+ strip (difftap.9) and met1 clear of the next rail |

The n-well runs from 0.18 um under the p+ strip (difftap.8) to 0.17 um under the
top edge, across the whole cell width. nsdm and psdm also span the cell width, so
neighbours' wells and implants merge on abutment.

Data tracks: columns alternate every 0.34 um between diffusion nodes and gates,
so li1 and met1 run on the same 0.34 um grid vertically and horizontally. In the
data band, a diffusion node of a signal net may have a vertical li1 strap from
its strip as far as the farthest track it serves; each gate has a poly pad with a
licon on one track; each signal net has up to two horizontal li1 segments and two
met1 segments, joined through the straps and pads they touch. Where they go is
decided by the placement model (below).

## Pins and abutment

**Stage to stage.** Dual-rail signals use fixed *pin windows* of two tracks each:
pair k uses tracks 4+4k, 5+4k (true rail) and 6+4k, 7+4k (complement rail). A
cell's inputs are vertical met1 bars on its left edge over their windows; its
outputs are bars on its right edge over the same windows. A cell's output pair 0
therefore lands on the next cell's input pair 0: the two bars merge at the
boundary (X meets A, X_N meets A_N). Inside a window the wire may use either track,
which is what lets an input and an output of the same rail pass each other.

| pair | true rail | complement rail | ECRL buffer |
|---|---|---|---|
| 0 | 4, 5 | 6, 7 | A/X, A_N/X_N |
| 1 | 8, 9 | 10, 11 | second input (B) of 2-input gates |
| 2 | 12, 13 | 14, 15 | carry in/out of the full adder |

The generator reads each cell's name, pins and functions from the spec's `[[cell]]`
list (`cells::cell_spec`): inputs take pairs 0, 1, 2 in the list's order (A, B,
CI), an output takes pair 0, and a carry out (CO) pair 2. `cells::BUILT` names the
listed cells the library builds so far; `tests/lib_cells.rs` checks each one's
schematic, Verilog ports and function, and Liberty pins against the list, and
counts the rest in UNMET.md (`library-cells-built`).

**Reaching the phase.** A cell does not know its phase. Its pull-up sources meet in
one li1 node that climbs to a met1 **PC bar** covering tracks 17-20. The tiler
that places the cell in stage s of a pipeline draws the met2 phase tracks along
the row and drops a via (with its met2 landing) where the bar crosses track
17 + (s mod 4) (ECRL) or 17 + (s mod 2) (PAL, CEPAL). The bar is the LEF pin PC
(`USE CLOCK`).

**Labels are ports.** Every label in every GDS the generator writes lies on a pin
shape of its layer (e.g. met2 69/16 under a 69/5 text; the lone cell's substrate
label VGND on a pwell pin 122/16 over its pull-down diffusion), and the GDS writer
refuses one that does not. A plain Magic `gds read`, `extract all`, `ext2spice lvs`
therefore lists every pin as a port, with no script of ours (`tests/signoff_ports.rs`).
The LEF pins are these same rectangles.

**Port order.** SPICE instantiates a subcircuit by position, so the order of a
cell's `.subckt` line is part of its interface (spec `[lvs]`): the hand
schematic, the layout's extracted subcircuit and every view list the ports in
the order of the cell's `ports` entry. netgen matches pins by name, and two
ports exchanged in a `.subckt` line pass its comparison, so the LVS gate
(`flow::netgen`) reads the `.subckt` line of the extracted netlist and of the
schematic from the two files and fails unless they are equal and, for a cell
of the spec with `ports`, equal to that list; a structure with a schematic of
its own (an `_array`, the slice) must list its ports exactly as its schematic
does. The order of the extracted ports is a fact of the layout, not a copy of
the schematic's: the GDS writer writes each cell's labels in the order of its
pins, each just after its pin shape, and Magic numbers a port as it reads it;
a label without a pin shape is made a port after those, in the order of its
text in the GDS. A kit cell's GDS is not ours to order: the kit inverter
extracts as VPB VNB VGND VPWR A Y while its CDL lists A VGND VNB VPB VPWR Y,
so it fails LVS against its own CDL on the order alone, and the stand-in tests
compare it with the CDL's devices under a `.subckt` line in the layout's order.

**Faults that LVS alone catches.** `tests/signoff_lvs_faults.rs` extracts each
drawn cell once (the tap among them) and compares copies of its hand schematic,
each marked in its first lines as a deliberate test bug and named
`test_bug_<fault>_<cell>.spice`, that differ from it in one token: the first
device's W, then its L, changed by `[lvs].wl_damage_past_rel` (1.5 %) fails by
a property error that netgen names (its sky130A setup compares W and L within
`device_wl_tolerance_rel`, 1 %), and by `wl_damage_inside_rel` (0.5 %) passes;
the first two ports of the `.subckt` line exchanged fails on the port order
alone (the tap has no devices, so only the port fault applies to it). A copy of
a cell's GDS with the texts of its first two ports exchanged fails the same way
from the layout's side.

**Taps.** `rs_tap_1` (3 tracks wide) ties the n-well to the VPB met2 track through
an n+ tap under track 16 (tap, li1, mcon, met1, via, met2) and the substrate to the
VGND rail through a p+ tap on track 1. A row starts and ends with a tap; the
latch-up rules (LU.2, LU.3: every diffusion within 15 um of a tap of its kind)
call for another tap at least every 30 um of cells.

**Bit to bit.** Rows stack by translation (no mirroring), so every bit sees the
same track order. Cells are never mirrored either (inputs left, outputs right,
VGND at the bottom): the LEF has no SYMMETRY on the SITE or on any MACRO, so a
placer keeps every cell and row in R0. The top track of a bit keeps its well and metal clear of the
next bit's rail and pull-down strip. A row's met2 tracks and VGND rail run on into a
**power column** at the row end, where each lands on a vertical met3 strap that
joins the bits. Neighbouring met2 tracks are 0.34 um apart, too close for a via2
landing (0.28 um tall), so each track lands where its neighbours have already
ended or turned away (VPB turns down, the upper phases turn up).

![rs_ecrl_buf_1_array: 2 stages by 2 bits and the power column](slice_array.png)

*`rs_ecrl_buf_1_array`: bit 0 at the bottom, bit 1 above; stage 0 on PC0, stage 1 on
PC1; the power column on the right joins VGND, VPB, PC0 and PC1 on met3.*

**Arrays of other cells.** `<cell>_array` of any other cell puts the buffer in
stage 0 and the cell in stage 1: the buffer's X/X_N meet the cell's A/A_N by
abutment, and every other input (B, B_N) comes from the array's left edge on
met2 over the data band, where cells have no met2. Each rail runs on the upper
track of its window (B on 9, B_N on 11) to a via centred on the stage boundary;
its met1 landing (0.32 x 0.26 um: via.5a along the wire, via.4a across) lies on
the cell's pin bar, keeps m1.2 to the next window's bar above, and reaches
0.16 um into each cell, whose other met1 stays 0.365 um from the edge. The
label (B0, B0_N, ...) sits on the met2 wire at the left edge. Before a cell can
be drawn, `cells::standin` gives a cell of its pins without devices, on which
the array is checked (unit tests in `structures.rs`, KLayout and Magic DRC in
`tests/structures_standin.rs`).

**Carry.** The full adder of bit i in stage s sends its carry pair out on window
pair 2 at its right edge; bit i+1's full adder sits in stage s+1, one row up, and
takes it in on window pair 2 at its left edge. Between the two lie bit i's p+
strip and power band (met2) and bit i+1's VGND rail (met1), so the pair crosses
on met3, which is free everywhere but in the power column (`src/cells/carry.rs`,
top-level shapes of the structure, on the nets `c1`, `c1_N` of its hand
schematic). Both ends land on the lower track of each window, 12 (CO, CI) and 14
(CO_N, CI_N): 14 is the complement's only track inside the data band at 22
tracks, and with two tracks between them the 260 nm via landings keep m1.2 and
m2.2 (on neighbouring tracks they would be 80 nm apart). At bit i's boundary
each rail has a via1 whose 320 x 260 nm met1 landing lies on the CO (CO_N) bar
and reaches 160 nm into each cell; at bit i+1's boundary the same on the CI
(CI_N) bar. The two rails climb as **nested L shapes** of 330 nm met3: the
complement outside, its via2 stacked on its via1 on the boundary itself, its
vertical leg there and its horizontal leg at bit i+1's track 14; the true rail
inside, its via2 one met3 step (330 + m3.2 300 = 630 nm) left of the boundary,
reached on met2 along track 12 inside the sending adder (whose data band holds
no met2), its horizontal leg at bit i+1's track 12. Each leg ends on a via2 and
via1 stacked on bit i+1's boundary. The legs keep m3.2 (300 nm) and never cross
as long as the receiving adder's edge lies at least a step left of the sending
one's, which it does when a narrower cell precedes it (the array below);
`carry::draw` refuses anything else. Bit i+1's other inputs come from the left
edge on met2 on tracks that keep two tracks from these landings (B on 8, B_N on
10).

## The full adder's array and the one-bit slice

**`rs_ecrl_fa_1_array`** (26.18 x 14.96 um) is the first ripple of an adder, 2
bits by 2 stages on PC0 and PC1. Bit 0: tap | full adder (stage 0) | buffer
(stage 1, passes the sum on as S0/S0_N) | tap; its A0, B0, CI0 and complements
are labels on the adder's own left bars. Bit 1: tap | buffer (stage 0, A1 in) |
full adder (stage 1) | tap; the buffer's X pair meets the adder's A pair by
abutment, B1/B1_N come from the left edge on met2, and CI/CI_N are bit 0's
carry through the crossing above. Both rows are 23.12 um wide (the two cells in
either order), and the power column joins them. Ports, in the order of
`schematics/rs_ecrl_fa_1_array.spice`: A0 A0_N B0 B0_N CI0 CI0_N S0 S0_N A1 A1_N
B1 B1_N S1 S1_N CO1 CO1_N PC0 PC1 VPB VGND.

![rs_ecrl_fa_1_array: the carry of bit 0 crossing up to bit 1 on met3](slice_fa_array.png)

*`rs_ecrl_fa_1_array`: bit 0 (adder, buffer) at the bottom, bit 1 (buffer, adder)
above; the two met3 Ls (cyan) rise from bit 0's adder/buffer boundary and end
on bit 1's buffer/adder boundary; the power column on the right.*

**`rs_ecrl_slice_1bit`** (33.66 x 7.48 um) is one bit of a pipelined datapath in
one row: buffer (PC0), AND2 (PC1), XOR2 (PC2) and the merged full adder (PC3),
each stage's output pair 0 the next stage's input pair 0. The four cells are
30.6 um wide, more than two taps reach: LU.2 and LU.3 want every diffusion
within 15 um of a tap, and a tap's diffusion lies 0.305 um inside its edge, so
a run of cells may be at most 2 x (15 - 0.305) = 29.39 um wide
(`structures::latchup_run`). Without a third tap Magic reports LU.2 in the
adder's middle; the slice therefore takes a tap where the run would outgrow
that, before the adder, and the XOR2's X pair reaches the adder's A pair on
met1 bars drawn over the tap (which has no met1 between its rail and its VPB
pad). The other inputs are ports. Each is fed from the left edge on met2 when
a track is free: feeds of different stages cannot share a track (all start at
the left edge), and the landings of one boundary keep two tracks apart, so the
AND2's B takes 9 and 11, the XOR2's B 8 and 10 and the adder's CI 12 and 14;
the adder's B pair finds no track left in its window (8-11) and is a top-level
label on each of its bars. Ports, in the order of
`schematics/rs_ecrl_slice_1bit.spice`, named after the stage they enter or
leave: A0 A0_N B1 B1_N B2 B2_N B3 B3_N CI3 CI3_N S3 S3_N CO3 CO3_N PC0 PC1 PC2
PC3 VPB VGND.

![rs_ecrl_slice_1bit: buffer, AND2, XOR2, tap, full adder](slice_1bit.png)

*`rs_ecrl_slice_1bit`: the four phase tracks run along the row, each stage
drops onto its own; the feeds (orange, left) end at the AND2, the XOR2 and,
across the middle tap, the adder.*

Both are clean in Magic's full DRC and the KLayout deck and match their hand
schematics uniquely (56 and 42 devices); their wiring is also checked on
stand-ins (`structures.rs` unit tests, `tests/structures_standin.rs`).

## The placement model

Device order, diffusion sharing and track assignment are posed in Rust
(`src/place`), written as SMT-LIB2 with every constraint named, solved by
`solver/solve.py` (z3-solver, or OR-Tools CP-SAT with `--backend cpsat`) and read
back. Rust checks every constraint of the answer itself (`src/place/check.rs`,
which recomputes the geometry from the places and attachments alone) before the
cell is drawn.

**What the model expresses.**
- *Slots.* Gate slot g of a strip has its gate column at 2g + 1 and its node
  columns at 2g and 2g + 2. A strip need not fill a slot: an empty slot is a
  diffusion break (the two diffusions keep 0.39 um, difftap.3 wants 0.27; a dummy
  gate would take the same slot), so the strips may hold different numbers of
  devices and a cell may hold several cross-coupled pairs. A cell is at most
  1.5 n slots wide (n: devices of the larger strip); the width is a variable.
- *Widths.* Each device is drawn at its schematic width (pull-downs up to 0.95 um
  under the data band); a node's contacts follow its narrower device.
- *Straps.* A diffusion terminal of a signal net may have a li1 strap into the
  band, exactly as far as the farthest track it attaches to. Two terminals that
  share a node are one node and need one strap. A series-stack node whose
  terminals all share it needs no strap and gets no contact (its diffusion is the
  connection).
- *Segments.* Each signal net has up to two li1 and two met1 horizontal segments
  (one of each for a net of two terminals), each spanning exactly the columns of
  the terminals on it, at least two columns long (li.6, m1.6 areas). A pad
  touches a segment on its own track (li1 directly, met1 through its one mcon); a
  strap touches a segment on any track it reaches; segments join only through
  terminals. Every net must come out connected: from its root terminal (its pin,
  else its first terminal) every segment in use is reached within one hop per
  segment, and every terminal touches a reached segment, itself or through the
  terminal it shares a node with.
- *Pins.* A pin's net reaches its edge on met1 on a track of its window.
- *Energy.* The two rails of a dual-rail pair never run side by side on
  neighbouring tracks of one layer (`pair_apart_*`), and after feasibility the
  solver minimises 64 x width plus the length of every wire in the band in
  tracks: segments, straps, and the gates' poly from strip to pad (a pull-up's
  gate is the other rail; its poly beside this rail's strap was most of the
  buffer's X-X_N coupling). The descent requires obj <= best - 1 until unsat
  (optimal) or 40 steps.

| constraint | rule behind it |
|---|---|
| `width_max`, `slot_range_*`, `order_*` | the cell is at most 1.5 n slots; one device per slot of a strip |
| `band_lo_window_*`, `pitch_window_*` | each pin's window of tracks reaches into the data band |
| `share_*` | neighbouring devices of a strip share the node between them (same net) |
| `band_lo_pad_*`, `pitch_pad_*`, `band_lo_wire_*`, `pitch_wire_*`, `band_lo_strap_*`, `pitch_strap_*` | every pad, segment and strap end lies inside the data band of the pitch |
| `poly2_*` | an nfet pad lies at least 2 tracks under the pfet pad of its column (poly.2 between 0.33 um pads) |
| `edge_*`, `span_*`, `ends_*`, `seg_order_*` | only pins reach an edge; a segment spans at least two columns, exactly its terminals; segments of a net are used in order |
| `attach_*`, `strap_*`, `strap_end_*`, `mcon_at_*` | what a pad, strap or pin may touch; a strap ends on its farthest track; one mcon per terminal |
| `join_*`, `reach*_*`, `connect_*` | every net is connected |
| `li1_li1_*`, `m1_m1_*` | segments on one track neither overlap nor touch (met1 ends one column apart: mcon pads 0.05 um apart, m1.2) |
| `li1_pad_*` | a li1 segment passes another net's pad (li1 0.33 um tall) 2 tracks away (li.3) |
| `li1_strap_*`, `strap_strap_*` | a li1 segment does not cross another net's strap; the two strips' straps of one column end a track apart |
| `mcon_*` | two mcons within one column keep two tracks apart (mcon.2 on one track; m1.2 between their pads one track apart) |
| `pair_apart_*` | the two rails of a pair keep a track between them |

**Fixed orders first, the whole model last.** The whole model is exact but slow
on a cell the size of the full adder, so `place::solve::place` first routes a few
device orders fixed in advance (`src/place/order.rs`). Each pull-down order
chains the strip's devices along the fewest trails of its diffusion graph (nets
are vertices, devices edges: one trail per pair of odd-degree nets, Euler), longest
trail first, as found, and both reversed; the cross-coupled pairs are chains
rail - PC - rail. A strip of more than 8 devices is first laid **tree by tree**
(`order::trees`: devices whose diffusions share a signal net, in the order of
the output windows they drive): Euler trails over the whole strip join the full
adder's sum and carry trees through VGND and interleave their outputs, which
then cross each other on the way to the right edge. Each pull-down order is
tried with the pull-ups over the pull-down devices of their nets (compact), with
the pull-ups after the strip (right; tried first when the strip holds more than
8 devices, where pull-up straps over the tree would block its li1), and with the
pull-ups left to the model. Last come **stack-level** orders (one input pair's
devices per level, a diffusion break between levels, the bottom of the stacks
first, each level starting at the net where the one before ended, the pull-ups
left to the model): the XOR2 routes at 18 tracks only so. A fixed order only
adds constraints to the model (its file is written with the columns as numbers
and its assertions unnamed), so a solution of one is a solution of the model;
each try runs under a work limit of its own (z3: 50 M rlimit units, CP-SAT:
200 k conflicts) and a try that fails or runs out moves on. When none routes,
the whole model is posed, order choice included, and **only its answer is
reported**: `unsat` there means that no placement exists within the model, with
the binding constraints named (a minimal core). A pitch that is too tight is
reported, never widened. An answer that is neither (the script said unknown, or
printed text it never prints) is **undecided**, an error of its own
(`Unplaced::Undecided`, beside `Unplaced::Unsat`): callers tell the two apart by
the error's type, never by its text, and its message's own words name neither
verdict. A fixed order's try moves on past its own unsat or its work limit; an
answer that cannot be read ends the search undecided. Each pin window must
reach into the data band (`band_lo_window_*`, `pitch_window_*`): implied by the
wires' constraints, but named on its own so that a band that misses a window is
unsat at once, with that one name as its core, and no order is tried:

```
$ make cell CELL=rs_ecrl_and2_1 PITCH=17
error: unsat: pitch 17 tracks is too tight for rs_ecrl_and2_1 (not widened); binding constraints: pitch_window_pin_B_N_l
$ make cell CELL=rs_ecrl_buf_1 PITCH=14
error: unsat: pitch 14 tracks is too tight for rs_ecrl_buf_1 (not widened); binding constraints: width_max, order_p, share_XMP1_XMP2, pitch_pad_XMP1, span_A_L0, ...
```

**Measured** (`rotary build cell`, wall time of the whole placement including the
objective descent and the script's start, this 8-core machine under load 3 to 7):

| cell | devices (n + p) | smallest pitch (one less: unsat, both back ends) | z3 at 22 | CP-SAT at 22 | found by |
|---|---|---|---|---|---|
| `rs_ecrl_buf_1` | 2 + 2 | 15 | 0.4 s | 1.9 s | order 0 (compact) |
| `rs_ecrl_and2_1` | 4 + 2 | 18 | 0.7 s | 3.9 s | order 0 (compact) |
| `rs_ecrl_or2_1` | 4 + 2 | 18 | 0.7 s | 3.2 s | order 0 (compact) |
| `rs_ecrl_xor2_1` | 6 + 2 | 18 | 22 s | 16 s | order 4 (Euler trail, pull-ups left to the model) |
| `rs_ecrl_fa_1` | 20 + 4 | 22 | 77 s | 214 s | z3: order 10 (Euler trails reversed, pull-ups right); CP-SAT: order 0 (tree by tree, pull-ups right) |

Since 3f4b233 each of CP-SAT's descent steps runs on a tenth of the work limit
and without CP-SAT's presolve (solver/solve.py, CPSAT_IMPROVE_SHARE): the
presolve of the adder's 700 kB model was 7 s of each step (2 s without), and
the last step, the one that runs out, took 229 s at the full limit. The
adder's `make cell CELL=rs_ecrl_fa_1 PITCH=22 BACKEND=cpsat` (fresh clone of
733fd8c, build/cache removed, 2 cores of the machine of 2026-12-19, which is
slower than the one of the table: z3 took 137 s there) took 116 s, objective
2421 after 21 steps (2414 before), not optimal; z3's answers are unchanged.

Both back ends reach the same optimum on the small cells (AND2: objective 353;
z3 and CP-SAT in 10 descent steps each). On the adder the descent stops where a
step runs out of its work limit, neither proven optimal: z3 after 2 steps at
objective 2426, CP-SAT after 21 steps at 2414; most of CP-SAT's time is that
descent. The adder's whole model, for comparison, gave z3 no answer within 2 x
10^9 rlimit units (546 s, measured on a stress case of the same shape before the
adder existed) and CP-SAT its first solution after 265 s: the fixed orders are
what makes it fit. Proving a pitch unsat takes the whole model with its minimal
core (one check per name): `rs_ecrl_buf_1` at 14 tracks takes 18 s (z3) and 62
s (CP-SAT) for a core of about 140 names; where a pin window misses the band
(AND2, OR2 and XOR2 at 17, the adder at 21) the core is that one name, in 0.4
to 3.4 s for the small cells and 12 s (z3) / 45 s (CP-SAT) for the adder, most
of it reading the adder's whole model.

The AND2, OR2 and XOR2 need pair 1's complement window (tracks 10-11) to reach
into the band, hence 18; the adder needs pair 2's (tracks 14-15), hence 22, the
library pitch (below).

## Parasitics are energy

The buffer as first drawn cost 8.6 fJ/cycle extracted at FO1 (tt 27 C), 4.2
times its hand schematic, and the 0.40 fF capacitor between X and X_N alone was
3.7 fJ of it. The placement model keeps the two rails of a pair a track apart
and minimises wire and gate-poly length; the VGND mesh (next section) then
fills what the routing leaves free. At the library pitch of 22 tracks (7.48 um
high), extracted at tt (Magic, `ngspice()` style, cthresh 0; wiring
capacitance only, the devices' own is in their models; ground is VGND and the
substrate), from each cell's `reports/<cell>.json` layout section (`make
parasitics CELL=`, checked by an independent ngspice bench,
`tests/sim_parasitics.rs`):

| cell | area (um2) | X to ground / total (fF) | X_N to ground / total (fF) | X-X_N coupling (fF) | other pairs (fF) |
|---|---|---|---|---|---|
| `rs_ecrl_buf_1` first core, pitch 24 | 19.42 (2.38 x 8.16) | 0.799 / 1.565 | 0.821 / 1.401 | 0.402 | A-A_N 0.153 |
| `rs_ecrl_buf_1` placement model, no mesh (4596539) | 17.80 (2.38 x 7.48) | 0.509 / 1.230 | 0.585 / 1.028 | 0.284 | A-A_N 0.068 |
| `rs_ecrl_and2_1` no mesh | 27.98 (3.74 x 7.48) | 0.594 / 1.271 | 0.641 / 1.640 | 0.282 | A-A_N 0.066, B-B_N 0.113 |
| `rs_ecrl_or2_1` no mesh | 27.98 (3.74 x 7.48) | 0.523 / 1.485 | 0.629 / 1.434 | 0.355 | A-A_N 0.033, B-B_N 0.129 |
| `rs_ecrl_xor2_1` no mesh | 43.23 (5.78 x 7.48) | 0.666 / 1.866 | 0.697 / 2.033 | 0.310 | A-A_N 0.258, B-B_N 0.302 |
| `rs_ecrl_fa_1` no mesh (X: S; CO in the last column) | 139.88 (18.70 x 7.48) | 0.971 / 4.594 | 0.511 / 4.037 | 0.320 | CO 0.787 / 2.854, CO_N 0.720 / 3.078, CO-CO_N 0.660; A-A_N 0.435, B-B_N 0.464, CI-CI_N 0.096 |
| `rs_ecrl_buf_1` with the mesh | 17.80 (2.38 x 7.48) | 0.906 / 1.523 | 0.985 / 1.347 | 0.228 | A-A_N 0.060 |
| `rs_ecrl_and2_1` with the mesh | 27.98 (3.74 x 7.48) | 1.513 / 1.905 | 1.408 / 2.129 | 0.153 | A-A_N 0.032, B-B_N 0.052 |
| `rs_ecrl_or2_1` with the mesh | 27.98 (3.74 x 7.48) | 1.274 / 1.929 | 1.491 / 2.044 | 0.204 | A-A_N 0.026, B-B_N 0.052 |
| `rs_ecrl_xor2_1` with the mesh | 43.23 (5.78 x 7.48) | 0.798 / 1.963 | 0.948 / 2.191 | 0.297 | A-A_N 0.142, B-B_N 0.302 |
| `rs_ecrl_fa_1` with the mesh | 139.88 (18.70 x 7.48) | 2.465 / 5.521 | 1.548 / 4.730 | 0.190 | A-A_N 0.184, B-B_N 0.296, CI-CI_N 0.059, CO-CO_N 0.270 |
| `sky130_fd_sc_hd__and2_1` (kit, single rail) | 6.26 | 0.197 / 0.435 | - | - | - |
| `sky130_fd_sc_hd__or2_1` (kit, single rail) | 6.26 | 0.215 / 0.484 | - | - | - |

The kit cells were extracted the same way from the kit's GDS in a run folder
(ground there is VGND and VNB; X also sees 0.11-0.13 fF to VPWR). Our dual-rail
AND2 and OR2 are 4.5 times their area: two rails, the cross-coupled pair, the
pin windows of the slice and a pitch chosen for the full adder. The mesh adds
no area: it lies in the cells' own band.

The couplings between the rails of a pair are what cost energy, far more than
capacitance to ground: a rail that was low floats once its input falls, the
coupling drags it below ground while its pair's other rail recovers, and in the
next cycle that flips the pair its pull-up turns on early and PC drives current
to ground (docs/energy.md, "Where the energy goes"). The mesh turns most of that
coupling into capacitance to ground; what it cannot reach is the cross-coupled
pair's own wiring (each pull-up's gate poly beside the other rail's strap, the
two connections that must cross) and the pin bars of adjacent windows.

One figure moved the other way. At ss -40 C the recovering fall of X is slower:
the coupling that drags the floating rail below ground also drives the pull-up
that returns X's charge, so with the mesh X's max_capacitance there fell from
5.95 to 5.12 fF and X_N's from 6.54 to 5.57 fF, while the inputs' capacitance
to ground rose (C(A_N) 1.385 -> 1.469 fF) and with it the FO4 floor (6.54 ->
6.88 fF): a row of UNMET.md (`liberty-fo4-floor/rs_ecrl_buf_1`) before and
after, now further from its floor. The other five points keep at least 11.9 fF
against floors of 6.24 to 6.88 fF.

## The VGND mesh

`src/cells/shield.rs` is the stage after routing: it fills the free li1 and
met1 of each logic cell with ground, and `shield::check` checks the result on
its own before the cell is taken (`cells::build`).

- **Tiles on the template's grid.** A tile sits where a track's centre line
  crosses a column's (340 nm apart both ways, from track 2 to the top of the
  data band): a li1 tile 170 nm square (li.1), a met1 tile 140 nm square
  (m1.1). A tile is placed only where it keeps li.3 (170 nm) or m1.2 (140 nm)
  to every shape of another net, taken as the larger of the x and y gaps
  (never less than the true distance); met1 also keeps 0.365 um from the left
  and right edges, where the test structures land their vias on the pin bars.
- **Grown from the cell's own VGND.** Seeds climb each column from the top of
  the pull-down strip's VGND contacts (li1) and of the rail (met1) to the
  lowest tile there; from each tile the mesh grows to its four neighbours,
  breadth first in a fixed order, each new tile with the join to the tile it
  grew from; at each tile the mesh also tries the other layer, through an
  mcon with its 290 x 230 nm met1 pad (m1.4, m1.5) and a tile of that layer,
  where the mcon keeps ct.2 (190 nm) to every mcon and the new shapes keep
  their rules. Where a neighbour cannot be had (a whole tile one track from a
  pad comes 90 nm from it), the tile reaches towards it as far as the other
  nets allow.
- **Merged, with no notch.** Each shape is added only if, merged with every
  VGND shape already there, it leaves no gap narrower than the rule along a
  row or a column of a 5 nm raster and no corner nearer than the rule; a piece
  of one layer that touches none of the router's VGND shapes and misses li.6
  or m1.6 goes, with whatever hangs from it.

The check (`shield::check`, unit cases on and 5 nm past each rule in the
module, and `tests/build_views.rs` on every logic cell) reads the shapes alone:
spacing to other nets (li.3, m1.2, ct.2) and the edge keep-out, the merged
spacing of all VGND shapes of each layer, the connection of every mesh shape
to the cell's VGND through li1, met1 and mcons, and the area of each piece.
Both DRC tools then run on every cell between taps, on every array and on the
one-bit slice (`make signoff`, `tests/signoff_cells.rs`), and on every cell at
every pitch from its smallest to 22 with both back ends
(`tests/signoff_pitches.rs`); LVS sees the mesh as part of VGND.

![rs_ecrl_and2_1 between two taps](slice_and2.png)

*`rs_ecrl_and2_1_taps`: the series stack's inner node has no contact (its
diffusion is the connection); B and B_N enter on window pair 1.*

## Why 22 tracks: the merged full adder, measured

The ECRL full adder `rs_ecrl_fa_1` produces sum and carry in one phase (one
cell, one PC): two cross-coupled pull-up pairs over two dual-rail nMOS trees
(`schematics/rs_ecrl_fa_1.spice`).

| part | devices |
|---|---|
| sum tree (XOR3, dual rail, shared): level CI 2, level B 4, level A 4 | 10 nfet |
| carry tree (majority, dual rail): A.B + CI.(A+B) and its complement | 10 nfet |
| pull-ups: one cross-coupled pair for S/S_N, one for CO/CO_N | 4 pfet |
| **total** | **24**, all 0.42/0.15 um |

Minimum width is enough: on the hand schematic, with inputs driven from the
phase before (falling back to half swing at the cell's crest), the three-high
sum stacks hold the low rail under 0.01 V and the high rail reaches 1.80 V at
the crest at tt 27 C and at ss -40 C (`tests/sim_schematics.rs`).

![rs_ecrl_fa_1 at 22 tracks](slice_fa.png)

*`rs_ecrl_fa_1` as generated at 22 tracks, 18.70 x 7.48 um (26 slots): the
pull-down strip in the two Euler trails of candidate order 10 (the sum tree's
upper levels and CI, then the CO_N half of the carry; after one break the CO
half, the rest of the carry and the sum tree's CI_N device), the two pull-up
pairs (S, CO) after the strip; inputs enter on the left on window pairs 0-2, S
and CO leave on the right on pairs 0 and 2. The tree-by-tree orders place it at
23 to 25 tracks but run out of their work limit at 22.*

The earlier estimate asked for 24 tracks: 10 of the 13 band tracks at the worst
cut, one spare. The generated adder shows what it really takes:

| measured on the adder at 22 tracks (band 4-14, 11 tracks) | li1 | met1 |
|---|---|---|
| tracks used anywhere in the cell | 8 | 11 |
| worst vertical cut (column 8: all six inputs, S, three sum-tree nodes) | 3 | 10 |
| gate pads (one per device) | 24, on 9 of the 11 tracks | - |

Met1 carries the long wires, li1 only short joins between straps, since a li1
wire may not cross another net's strap or pass within a track of its pads. The
pin windows set the floor: window pair 2 (CI and CO, tracks 12-15) needs its
complement window to reach into the band, so the band must end at track 14 or
higher, which is pitch 22 (band 4 to pitch - 8). At 21 the band ends at 13, CI_N
and CO_N cannot leave the cell, and the whole model says so in one name
(`pitch_window_pin_CI_N_l`). At 22 CI_N and CO_N both use track 14, the lower
track of their window (their bars still cover 14-15 at the edges, over the
margin track, clean in both DRC tools). So **22 is the smallest pitch at which
every cell of the library places and draws clean** (each cell's smallest:
buffer 15, AND2/OR2/XOR2 18, adder 22), and the library pitch. Every cell is
drawn at every pitch from its smallest to 22 with both back ends and passes
both DRC tools (`tests/signoff_pitches.rs`).

Area against the kit's cells (single rail, static CMOS): `rs_ecrl_fa_1` 139.9
um2 against `sky130_fd_sc_hd__fa_1` 20.0 um2 (7.0 x), `rs_ecrl_xor2_1` 43.2 um2
(5.78 x 7.48) against `xor2_1` 8.8 um2 (4.9 x): two rails, the cross-coupled
pairs, the pin windows and the power band.
