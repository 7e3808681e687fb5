# KAOBI

KAOBI is an untrimmed 10 nA current reference for SKY130 (sky130A, 1.8 V
devices). It is the always-on bias of a sub-GHz wake-up receiver and hands it
one 10 nA source and two matched 10 nA sinks from a 1.6 to 1.95 V supply over
0 to 70 C. It has no resistor, no trim and no logic.

A reference nfet, Mref, runs in subthreshold triode. Its gate sits at VCTAT,
the gate voltage of a diode Md plus the built-in offset of a differential pair
in unity feedback, and its drain at VX, about 44 mV at 27 C, from a
beta-multiplier. The
current through Mref is then a fixed multiple of the bias current of an
Oguey-type reference, with mobility, thermal voltage and threshold cancelled.
The remaining temperature slope of the bias is cancelled by the threshold
slope difference between a short Md and a long Mref of the same flavour.

```
            PB, NB, PCAS, NCAS
 oguey_bias ------------------+-------------------------+
   (Ibias, cascode biases)    |                         |
                              v                         v
                          ctat_gen                  ptat_core --IIN--> mirror_bank --> ISRC
                     V1 = VGS(Md), VCTAT           M21:M22 = 1:4                   --> ISNK1
                              |                    VX about 44 mV                  --> ISNK2
                              +---> ref_mos <------+
                                   Md, Mref
 startup: clamped pulls on PB and PC and a precharge of the triode gate, until the sensed Mref current is up
```

| Block | Ports | Function |
|---|---|---|
| oguey_bias | VDD VSS PB NB PCAS NCAS G G2 | weak-inversion pair with a stacked triode nfet, gate drive, cascode biases; G is the triode gate, G2 the gates of M2 |
| ctat_gen | VDD VSS PB NB PCAS NCAS V1 VCTAT TAIL | ctat_bias and ctat_pair, the follower's loop closed on VCTAT |
| ctat_bias | VDD VSS PB NB PCAS V1 VCTAT TAIL | two copies of Ibias into Md, pair tail, 2.3 pF on VCTAT |
| ctat_pair | VDD VSS V1 VFB VCTAT TAIL PCAS NCAS | M17, M18, pfet load M13, M14 and their cascodes |
| ref_mos | VX VCTAT V1 VSS | Md and Mref |
| ptat_core | VDD VSS PCAS NCAS PC VX IOUT SENSE G21 G22 | beta-multiplier with Mref as its degeneration, copy to the bank, start-up sense; G21 and G22 are the gates of M21 and M22 |
| mirror_bank | VDD VSS IIN ISRC ISNK1 ISNK2 | stacked diodes, cascoded source and sinks |
| startup | VDD VSS PB PC PCAS TG TAIL SENSE INJ PUSH | injects while the sensed Mref current is below its threshold; INJ returns its pulls, PUSH feeds its follower |
| kaobi | VDD VSS ISRC ISNK1 ISNK2 | top level |

No block holds a source. Each loop is closed by a wire in the level above,
G2 on NB and G22 on G21 in kaobi, VFB on VCTAT in ctat_gen, and the
start-up's INJ and PUSH are wired to VSS and VDD there. The stability and
start-up testbenches wire the blocks themselves (benches/kaobi_probed.sp),
with a zero-volt source in each loop and on INJ and PUSH, so that they can
open a loop or read what the start-up pulls.

The start-up injects while the current sensed on the Mref branch is low, from
any supply history. Its decision node is coupled to VDD by 1.6 pF, so every
return of the supply begins with injection, and an always-on chain of three
diodes (0.69 nA at tt, 0.06 nA at ss, 0 C, 1.6 V and 5.7 nA at ff, 70 C, 1.95
V) pulls the node the same way, through a copy at half its current. While
injecting, a reference of about two threshold voltages across a long nfet (40
nA at tt, and 19 to 61 nA over every corner and crossing, since its diodes run
in moderate inversion) sets three things: the release threshold, a clamp that
pulls PB and PC hard only down to a replica at the bias unit's density, and a
follower that precharges the Oguey's triode gate (TG on the top level) to
below its final voltage, braked by three quarters of a unit pulled from it. It
also pulls PCAS with one unit and the CTAT pair's tail with two. Two long nfet
diodes hold the decision node near 1.1 V while injecting, so that the sense
discharges its capacitor over about half the supply and release follows the
threshold within about 0.1 ms. Release needs 0.33 nA of sense current at tt,
against 0.69 nA settled, and 0.57 nA at ff, 70 C, 1.95 V, against 0.73 nA,
where the always-on pull is largest; over 30 mismatch samples of the start-up
that threshold stays 5 sigma or more below the settled current at every
corner. Once the sense passes the threshold, the reference and every pull
switch off and the injector passes 2 to 5 pA. The loops then finish at their
own current. At tt, 1.8 V, 27 C the outputs overshoot to about twice their
final value during start-up, 2.03 times in the sign-off run of the
clean-clone CI of commit cab667f (Results). Cold and at high supply the
overshoot is larger: of the 45 crossing corners run after a 10 us ramp it is
largest at fs, 0 C, 1.95 V, 3.04 times, the one corner past the project's
3 times (Crossing corners, doc/crossings_startup.rst). With the chain's copy
and the sense copy, the start-up draws 1.8 nA at tt when released.
ctat_pair carries the cascodes of its inputs and load, so it takes PCAS and
NCAS in place of a mirror port, and ptat_core has two ports more than first
planned: IOUT feeds the bank, and SENSE carries a quarter M22 unit's current
from the Mref branch into the start-up's sense mirror.

## Results

Every figure below comes from one `signoff run signoff/kaobi.toml` (SIGNOFF
PASS), run by the clean-clone CI of commit cab667f, with every block simulated
from its own extracted layout (Magic, capacitance only) and wired by
spice/kaobi.sp; the whole top extracted as one layout reads the same to 0.01%
in accuracy (doc/datasheet.rst, "Whole circuit as drawn"). The typical corner
is tt, 1.8 V, 27 C. The worst case is taken over tt, ss_cold (ss, 1.6 V, 0 C)
and ff_hot (ff, 1.95 V, 70 C). Rows marked as the project's own are not in the
specification. Start-up and brown-out times are counted from the supply's last
return to its full value, include the injector's release below 100 pA, and run
to the end of the run when the final value is more than 12.5% off 10 nA.
Settled figures start from the operating point at the full supply; start-up
and brown-out figures from a supply ramp.

| Figure | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Worst output against 10 nA at 27 C, 1.8 V | 2% | 0.82% | | |
| Worst output against 10 nA, 0/27/70 C and 1.6/1.8/1.95 V | 12.5% | 2.12% | 4.27% | ss_cold, 0 C, 1.95 V |
| Output after power-up against 10 nA | 12.5% | 0.83% | 4.10% | ss_cold |
| Box temperature coefficient, 0 to 70 C | 500 ppm/C | 222 ppm/C | 352 ppm/C | ss_cold |
| Box temperature coefficient at tt (stretch) | 150 ppm/C | 222 ppm/C | | unmet, stretch |
| Source sigma/mu, 30 samples | 3% | 2.67% | | |
| Source sigma/mu, 30 samples (stretch) | 1.5% | 2.67% | | unmet, stretch |
| Sink-to-sink sigma, 30 samples | 1% | 0.55% | | |
| Line sensitivity, 1.6 to 1.95 V | 1 %/V | 0.45 %/V | 0.50 %/V | ss_cold |
| Start-up t90 after a 10 us ramp | 2 ms | 1.58 ms | 1.78 ms | ff_hot |
| Start-up t90 after a 10 us ramp at tt, 1.6 V, 70 C (own) | 2 ms | 1.64 ms | | tt, 1.6 V, 70 C |
| Injector release after a 10 us ramp (own) | 2 ms | 0.95 ms | 1.24 ms | ss_cold |
| Start-up after a 1 us, 1 ms, 10 ms and 50 ms ramp (own) | 2 ms | 1.58 ms | 1.78 ms | ff_hot, 1 us |
| Highest output during start-up against its final value, 10 us and 1 ms ramps (own) | 3 | 2.03 | 2.04 | ff_hot, 10 us |
| Recovery after dips to 0 V of 20 us and 1 ms (own) | 2 ms | 1.34 ms | 1.66 ms | ff_hot, 1 ms |
| Recovery after sags to 0.6 V and 0.8 V for 1 ms (own) | 2 ms | 1.15 ms | 1.51 ms | ff_hot, 0.6 V |
| Recovery after a sag to 0.6 V in 1 ms and back in 1 ms (own) | 2 ms | 0.82 ms | 1.31 ms | ff_hot |
| Recovery after ten dips to 0 V of 5 us, 50 us apart (own) | 2 ms | 1.09 ms | 1.50 ms | ff_hot |
| Start-up after a 10 us ramp over 30 mismatch samples at ff_hot, worst sample (own) | 2 ms | | 1.84 ms | ff_hot, sample 19 |
| Excursion after a 0.35 V step up in 1 us, leaves without wire capacitance (own) | 10% | 7.04% | 7.41% | ss_cold |
| Excursion after a 0.35 V step down in 1 us, leaves without wire capacitance (own) | 10% | 7.26% | 7.71% | ss_cold |
| Back within 1% after the step up (own) | 1 ms | 0.42 ms | 0.44 ms | ss_cold |
| Back within 1% after the step down (own) | 1 ms | 0.42 ms | 0.44 ms | ss_cold |
| CTAT pair tail above VSS (own) | at least 4 UT | 4.45 UT | 4.21 UT | ff_hot |
| Supply power | 250 nW at tt | 215 nW | | |
| Verilog-A model against the transistors, 0 to 70 C, 1.6 to 1.95 V | 3% | 0.32% | 0.34% | ss_cold |
| Model output against 10 nA at 27 C (own) | 12.5% | 0.73% | 2.33% | ss_cold |
| Model box temperature coefficient, 0 to 70 C (own) | 500 ppm/C | 238 ppm/C | 352 ppm/C | ss_cold |
| CTAT follower phase margin | 45 deg | 65.4 deg | 64.0 deg | ss_cold |
| Oguey and PTAT loops, phase margin | 45 deg | 180 deg | | by convention, see below |

The supply-step rows come from the leaves wired by spice/kaobi.sp, which
carries no capacitance of the wiring between the blocks; the top configuration
does not run the step testbench. On the whole top as drawn the sink pins
follow the supply during the 1 us edge, and the wiring's capacitance at those
pins draws its charging current through the loads, so the sinks pass the
rows' 10% while the edge lasts. No run of the step testbench on the whole top
is on record, so no figure is given for it.

The pair tail reads 115 mV at tt, 110 mV at ss_cold and 125 mV at ff_hot, from
the iout testbench. Every settled figure is the average of 5.5 to 6 ms of a
run that starts from the operating point at the full supply; started by a 1 us
ramp instead, the outputs of the extracted top read within 0.03% of these, and
within 0.01% at ss, 70 C, 1.6 V, inside the tempco sweep of ss_cold, where
the whole extracted top starts in 1.77 ms (one run of the startup_outputs and
iout testbenches there, outside CI).

A t90 of zero after the 10 ms and 50 ms ramps means every output is already within 10%
of its final value, and the injector released, when the ramp ends.
Outside CI, at 45 crossing corners (tt, ss, ff, sf and fs at 1.6, 1.8 and
1.95 V and 0, 27 and 70 C), the start-up after a 10 us ramp takes at most
1.85 ms, except at sf, 70 C, 1.6 V, where it takes 2.33 ms against 2 ms
(doc/crossings_startup.rst, signoff/pending).

The Oguey bias and the PTAT core are positive-feedback loops whose return
ratio stays below one, so they have no unity crossing and their phase-margin
rows print 180. The stability testbench prints each loop's return ratio at
low frequency, T(0), and its peak magnitude:

| Loop | tt T(0) / peak | ss_cold T(0) / peak | ff_hot T(0) / peak |
|---|---|---|---|
| Oguey bias | 0.544 / 0.544 | 0.543 / 0.543 | 0.542 / 0.542 |
| PTAT core | 0.247 / 0.295 | 0.247 / 0.299 | 0.246 / 0.290 |

The CTAT follower's T(0) is 128 at tt, 121 at ss_cold and 104 at ff_hot. The
pair's shorter channel, 4 um against 6 um before the resize, lowers its output
resistance, so T(0) fell from 390 at tt; the follower's static error is folded
into the trim of Mref's length.

The mismatch figures and their breakdown by device are in doc/mismatch_breakdown.rst,
the 300-sample run at tt in doc/mc300.rst, the 100-sample runs at ss_cold and
ff_hot in doc/mc_ss_cold.rst and doc/mc_ff_hot.rst (`make mc-corners`), and the
crossing runs in doc/crossings.rst (current and tempco), doc/crossings_startup.rst
(the start-up after a 10 us ramp at 45 crossing corners) and
doc/crossings_startup_full.rst and doc/crossings_startup_misses.rst (the whole
start-up testbench, ramps and brown-outs, at 14 of them).
The datasheet, doc/datasheet.rst, gathers every figure with its source. Everything
unmet or not built is listed in signoff/pending.

### Mismatch allocation

Each transistor's share of the source's sigma/mu is abs(S) times its
threshold sigma A/sqrt(W L), so for a target the least gate area gives each
device an area in proportion to abs(S) A. Summed over every device but the
bank, abs(S) A is about 190 %um. With the bank's 0.96% fixed by its 150 um2
devices, 1.3% needs about 47,000 um2 of gate area at that optimum, 1.5% about
27,000 um2 and 2.2% about 9,300 um2, against 11,200 um2 outside the bank
before the resize. Three limits keep the built circuit from that optimum. A
ratio is only exact between equal units, so a mirror and its copies grow
together. Md grows only as fingers beside Mref stacks, at a density the
pair tail needs (4 UT), so it takes twice the bias current. The start-up and
brown-out rows bound the gate area of PB, NB and the core's nfet gates: the
loops recover from a slow sag alone, at the bias loop's slow mode. The resize
below is the largest that keeps every start-up row met at the three corners
(doc/failures.rst); its 2.41% by sensitivity misses the 2.2% that would give
the 3% row 30% margin. Sampled, the source reads 2.26% over 300 samples at tt
(`make mc300`), 2.53% over 100 at ss_cold and 2.18% over 100 at ff_hot
(`make mc-corners`), against 2.91%, 3.10% and 2.68% before. The 30 fixed seeds
of the CI row read 2.88%, high in the 13% spread of a 30-sample sigma.

The figures by sensitivity come from tools/mismatch_breakdown.py: after the
resize from `make mismatch-breakdown` at add2929 (doc/mismatch_breakdown.rst),
before it from the same tool run on the netlists of eb73758, which repeats the
page made at 125666f except for the start-up's area (94 um2 then).

| Block | Before, by sensitivity | After | Gate area before (um2) | After (um2) |
|---|---|---|---|---|
| oguey_bias | 1.89% | 1.66% | 4,784 | 5,840 |
| ref_mos | 1.29% | 0.88% | 416 | 1,580 |
| ctat_pair | 1.03% | 0.89% | 1,560 | 2,352 |
| mirror_bank | 0.96% | 0.96% | 913 | 913 |
| ptat_core | 0.78% | 0.73% | 2,728 | 2,882 |
| ctat_gen | 0.34% | 0.20% | 824 | 2,336 |
| startup | 0.00% | 0.00% | 794 | 800 |
| total | 2.82% | 2.41% | 12,019 | 16,703 |

What changed: the PB unit from two 20/20 to three 24/16 segments (Mp1, Mp2,
the gate drive and the copies into Md), Md from 8 to 16 fingers fed by two
bias units with Mref at 16 stacks of four segments, the pair from W/L 12 at
L 6 to W/L 30 at L 4 (tail from 2.9 to 4.5 UT at tt), M21, M22 from 4/8 to
5.6/11.2 and the VCTAT capacitor from 1 to 2.3 pF. Power rose from 195 to
215 nW at tt, 18 nW of it the second bias unit into Md.

### Layout

Every block is drawn by one gdstk script, layout/core.py, which reads each
device's size and nets from the block's netlist and fails when the two
disagree. The top cell kaobi places the seven leaves in one row over a
channel of metal3 lines, one line a net, and carries each leaf's port track
down on metal2 to its line. The nets and the pins they join come from the
schematic parents spice/kaobi.sp and spice/ctat_gen.sp, so the top is wired as
the schematic is. VDD and VSS are the two lowest lines, 1.6 um wide, and
reach every leaf's supply track. The ports VDD and VSS are labelled at the
left end of their lines, ISNK1 and ISNK2 at the bottom edge and ISRC at the top
edge. The internal nets carry labels on their lines, so the testbenches can
read VX and TAIL on the extracted top.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| oguey_bias | 105.70 x 184.04 | 19,454 |
| ctat_bias | 58.24 x 153.56 | 8,943 |
| ctat_pair | 63.86 x 139.22 | 8,891 |
| ref_mos | 36.22 x 92.28 | 3,342 |
| ptat_core | 101.26 x 97.16 | 9,838 |
| mirror_bank | 116.30 x 53.77 | 6,253 |
| startup | 88.42 x 92.73 | 8,200 |
| leaves, sum | | 64,921 |
| kaobi | 592.00 x 217.64 | 128,846 |

The areas are the cells' bounding boxes from `make layout`. Half of the top's
box is empty, because the leaves stand in one row under the height of
oguey_bias. Matched groups are drawn common-centroid with dummies at the ends.
The Oguey mirror Mp1, Mp2 and Mf1 is a 3 by 3 Latin square of 24/16 segments,
M1 sits at the centre of the eight M2 units, and the triode stack and the gate
diode are folded into strips of four segments interleaved in one array.
P21, P22 and P23 share one centroid over three rows, M21 sits between the
pairs of M22 units with the sense stack's halves below and above, and the
start-up's ratioed units are interleaved row by row. The MIM capacitors are
the kit's own cells from Magic's device generator.

Each leaf is signed off in a configuration of its own (signoff/oguey_bias.toml,
ctat_bias.toml, ctat_pair.toml, ref_mos.toml, ptat_core.toml, mirror_bank.toml
and startup.toml): Magic and KLayout DRC, netgen LVS and one row on the block
alone at tt, ss_cold and ff_hot, two for the start-up. The planted layout
slips of the drawn blocks are caught there: the second pair of M22 units with
its gate on VSS by ptat_core's row, the bank's pfet diode joint wired to the
source stack's joint track by mirror_bank's copy row, and in the start-up a
sense pull-down unit with its gate on VDD by the release row and the kick
capacitor's bottom plate on VSS by the return row.

| Configuration | Row | Limit |
|---|---|---|
| oguey_bias | Ibias into the two-unit copy that feeds Md | 9.6 to 12.4 nA |
| ctat_bias | copy into V1 over the bias current | 1.9 to 2.1 |
| ctat_pair | VCTAT above V1 with the follower closed | 40 to 66 mV |
| ref_mos | Mref's current at Md's design current | 0.75 to 1.15 of 10 nA |
| ptat_core | VX with the loop closed | 36.5 to 54.5 mV |
| mirror_bank | copy error of every output | at most 1% |
| startup | sense current at which the injector releases | 0.1 to 0.65 nA |
| startup | pull through INJ after a return of the supply from 0.6 V in 1 ms, the sense at a dead loop's 0.05 nA | at least 1 nA |

signoff/kaobi_top.toml signs off the whole top as one extracted layout, its
wiring included: DRC and LVS of kaobi against spice/kaobi.sp and the leaves'
netlists, and the rows of the specification that need no open loop (function
at tt, accuracy, tc, line, start-up after a 10 us ramp, recovery from a 20 us
dip to 0 V read on the outputs alone, source and sink mismatch over the 30
seeds, and power). A planted slip in the top's wiring, V1 and VCTAT exchanged
at ref_mos, fails its function row. signoff/kaobi.toml keeps every locked row on
the extracted leaves, because the stability testbench and the start-up rows
that read the injector wire the leaves themselves. The pictures are
doc/layout_kaobi.png and one for each leaf, doc/layout_CELL.png, made by
`make plots-layout`.

## Views

| View | State | Run behind it |
|---|---|---|
| Specification | every row of the specification locked in signoff/kaobi.limits.toml, the project's own rows in signoff/kaobi.toml; the stretch rows tc_typical and mismatch_stretch are missed | `signoff run signoff/kaobi.toml` |
| Schematic | seven leaves and the parents ctat_gen and kaobi in spice/, hand-written | |
| Schematic simulation | the whole circuit with every block from its schematic over 0 to 70 C and 1.6 to 1.95 V at tt, ss_cold and ff_hot, through the model testbench's transistor grid; every other testbench runs on the schematic only while designing (`signoff sim --schematic`), unrecorded | `make datasheet` |
| Layout | every leaf and the top cell kaobi drawn by layout/core.py | `make layout` |
| DRC | Magic and KLayout, no error in any leaf or in the top | `signoff run` of every leaf's configuration and of signoff/kaobi_top.toml in CI |
| LVS | netgen, every leaf matches its netlist and the top matches spice/kaobi.sp | the same runs |
| Extraction | Magic, capacitance only, every leaf and the whole top | the same runs and `signoff run signoff/kaobi.toml` |
| Extracted simulation | every row at tt, ss_cold and ff_hot with every leaf extracted and wired by spice/kaobi.sp; the rows that need no open loop also on the whole extracted top with its wiring | `signoff run signoff/kaobi.toml` and `signoff run signoff/kaobi_top.toml` in CI |
| Model | model/kaobi.va with one parameter card a corner in model/cards; the agreement row met at the three corners | the model testbench in CI, `make model-cards`, `make model-sweeps` |
| Datasheet | doc/datasheet.rst, its table generated from the sign-off run and its plots from the runs named in their footers | `make datasheet` |

## Use

The flow needs ngspice 45, OpenVAF, Magic, Netgen and KLayout, the sky130A PDK
under $PDK_ROOT, Python 3.11 with NumPy, and `signoff`, the project's sign-off
tool. The Makefile installs pytest, NumPy and gdstk into build/venv, and
matplotlib there for the datasheet plots. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list.

The typical characterisation builds the gm/ID tables, the error budget and the
drawn core, then runs every testbench at tt side by side, one core each
(TYPICAL_JOBS sets how many at a time), in about five minutes, most of them in
the start-up testbench. It ends with one table of every row at tt, with its
figure, limit, value and the status that `signoff sim` gives, also written to
build/typical/table.md. A row that takes several values, such as the start-up
testbench's supply ramps and dips, shows its worst. Rows over mismatch samples
and those of the model testbench are not run. The target fails after the table
when a run exits non-zero, which a missed row does:

    make typical

Tests:

    make test

`make sim BENCH=startup CORNER=ss_cold` runs one testbench at one corner,
`make layout` draws the core into build/gds, `make model` compiles the
Verilog-A model into build/model, `make signoff` runs the whole sign-off and
`make ci` what CI runs. These targets run outside CI and write their results
into doc/ or model/: `make mismatch-breakdown`, `make mc300` (300 mismatch
samples at tt), `make crossings` (every testbench at the crossing corners;
CROSSING_BENCHES, CROSSING_CORNERS, CROSSINGS_OUT, CROSSINGS_PAGE and
CROSSINGS_JOBS narrow it, as for the start-up records in doc/crossings_startup*.rst),
`make model-cards` (the model's
parameter cards), `make model-sweeps` (the model's long sweeps) and
`make datasheet` (the datasheet's plots and table, after `make signoff`,
`make model-cards` and `make mc300`).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written |
| benches/ | ngspice testbenches, one for each figure group, and kaobi_probed.sp, the blocks wired with a source in each loop; model/ holds the model testbench's block runs, datasheet/ the datasheet's own |
| layout/ | core.py, the gdstk script that draws every leaf and the top cell kaobi |
| tools/ | error budget, gm/ID tables, mismatch breakdown, run summaries, the top-against-leaves table, layout pictures |
| tables/ | gm/ID tables, generated by tools/gmid_tables.py |
| signoff/ | configurations, locked limits and the pending list; outside_ci/ holds the crossing corners |
| tests/ | unit tests, their cases and the planted faults |
| model/ | kaobi.va, the fit and the model testbench, and the parameter cards |
| doc/ | datasheet and its plots, design review, design failures, mismatch breakdown, 300-sample, crossing and model-sweep runs, layout pictures |
