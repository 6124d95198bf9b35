# Botari

Botari sizes, draws and characterises bistable-ring PUF blocks on the SKY130 1.8 V devices
(sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, with the kit's combined
sky130.lib.spice models). It is a Tcl program run by tclsh. It drives ngspice 45 in batch mode
for every simulation and Magic 8.3 through its Tcl interface for layout, and it hands the
finished views to `signoff`, the sign-off command installed on the machine.

## 1. Blocks

The blocks built so far are listed below. The rest of the first release stands in
signoff/pending until it is built.

| cell | contents | views |
|---|---|---|
| brstage | one ring stage of 16 transistors: two NOR2 gates, an input demultiplexer with hold devices, and footers that select the output | sizing record, netlist, Magic layout, LEF |
| brring8 | eight brstage cells in a ring folded into two rows, a buffer on every ring node, dummy stages and buffers at the row ends, and a substrate-tap guard ring | netlist, Magic layout, LEF |
| brctl | the challenge sequencer, the reset and evaluate cycle and three settling monitors | Verilog, Icarus testbenches, Verilator library for d_cosim |

The stage routes the ring signal through one of two NOR2 gates, chosen by the challenge bit c
and its complement cb. A transmission gate passes the ring input to the selected gate, and a
PMOS hold device parks the other gate's input high, so no gate node floats in either challenge
state. An NMOS footer between the output and each pull-down turns the unselected gate off, and both
gates share the output. The second NOR input is the ring reset, which pulls every output low.
doc/design_review.rst gives the reason for this arrangement.

The ring stage is sized from trip-point and drive equations coded in botari/. The device
parameters that the equations use are fitted at tt, ss and ff from DC sweeps of the kit models.
The committed sizing record (cells/brstage.sizing) is the source of the netlist and the
layout, so a change of size goes through `make size` and is committed with the regenerated
netlist.

The netlist writer and the layout generators read the record through the same reader, which
refuses a size off the kit's 5 nm grid or outside the range that the devices are drawn and
modelled for. The ranges for both sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 are given
in the table below.

| size | least | greatest | source |
|---|---|---|---|
| width | 0.42 um | 1009.995 um | SKY130 periphery rule difftap.2, and the top model bin |
| length | 0.15 um | 20.195 um | SKY130 periphery rule poly.1a, and the top model bin |

The top model bins end at 1010 um and 20.2 um, but with `ngbehavior=hsa`, which every Botari run
sets, ngspice finds no model on those edges, so the greatest sizes lie one grid step inside them.
tests/kit.test simulates both devices on every bound and one grid step beyond it. The layout rules that the
netlist writer also uses for diffusion geometry (the strip end and the gap between two gates)
are kept once, in botari/rules.tcl, with the rest of the rules that the generators paint by.

### 1.1 The folded ring

brring8 holds two rows that share the vdd rail. Row B is row A turned by 180 degrees, so ring
net k and ring net k+4 are drawn alike. Stage k drives ring net ringk, which is the input of
stage k+1, and stages 3 and 7 hand the signal from one row to the other. Each stage has its own
buffer (brbuf, two inverters of the kit's smallest devices) on its output, placed beside it in
the row, so every ring node carries the same load. Only the buffer on ring0 drives the port
resp, but every buffer output drops to the edge of its row on the same metal3 wire. A dummy
stage closes each row end, with a dummy buffer beside the one on the left of row A and on the
right of row B, so that every stage has a buffer on both sides. The dummy stages hold their
inputs low and c high, so each drives its output to the inverse of rst and draws no static
current. A buffer output moves against the ring net of the stage on its right, so brbuf carries
a vss strip on metal1 at its right edge, and every stage sees the same static neighbour on its
left, at the row ends too (doc/design_review.rst, Sec. 10).

The ports are listed below.

| port | direction | function |
|---|---|---|
| rst | input | ring reset, active high |
| c0 to c7, cb0 to cb7 | input | challenge bit of each stage and its complement |
| resp | output | ring0 through its buffer |
| vdd, vss | supply | 1.8 V supply and ground; vss is also the guard ring |

The ring wires use metal3 and metal4 only. A wire between neighbours in a row rises on metal3 from
the out bar of its stage to a metal4 track, runs along the track and drops on metal3 to the next
stage's input. The two wires that change rows rise to their own row's track height, cross the
shared rail on metal4 and drop from the other row's track. The track height is chosen so that
both kinds have the same centre-line length, and the generator prints each wire's length. rst
joins the two rows' tracks at both outer ends, so the two crossing wires see the same rst wire.
A wire on one row's track runs opposite a wire on the other row's track that moves with it, and
the two crossing wires, both odd ring nets, have no such neighbour. Three segments of a vdd strip
on metal4, 2.4 um long, lie along the shared rail between the tracks, one for each pair of
opposite wires, so that both kinds see a static net there.
The eight ring nets and resp are labelled on metal in the top cell with the schematic's names.

The layout bench (`tclsh botari/botari.tcl bench layout`, layout/ring_geometry.py run by
$PYTHON_EXE) traces each ring net from its label, measures the length of its wiring drawn in
the top cell, and prints the spread as (longest - shortest) / shortest. It prints
guard_ring_closed as 1 only when the top cell's tap merges into one polygon with one hole that
holds every device. From the extracted netlist that signoff hands it, it sums each ring net's
capacitance and prints the spread in fF. Hamming weight moves by about 6 points for each 0.1 fF on
one ring node (doc/design_review.rst, S2), so signoff/brpuf.toml adds its own row ring_cap_match,
which holds that spread to 0.05 fF. It also prints each ring net's coupling weighted by phase
(ringk_phase_cap_ff and ring_phase_spread_ff), with each capacitor counted twice to a net at the
opposite level in the latched state, not at all to a net at the same level and once to a static
net. The selected input and footer node of a stage follow their ring nets for one challenge value
and are static for the other, so they count as the mean of the two. A net whose phase the script
cannot name fails the bench, except Magic's unnamed nets (net_...), which are taken as static
because in this ring they are the dummies' nets.

The figures of the committed layouts are given below, from the `signoff run` in .ci/run on a
clean clone of commit 5d203ca. Each ring net's length is the wiring drawn in the top cell, with
the wire ends and via pads, and the generator's centre line from via to via is 9.615 um for each.

| figure | value | limit |
|---|---|---|
| brstage.area_um2 (row stage_area) | 24.67 um2 | at most 60 um2 |
| brring8.area_um2 (stretch row ring_area_per_stage) | 446.85 um2 (36.96 x 12.09 um with the implant edges) | at most 480 um2 |
| ring0 to ring7 drawn length | 11.750 um each | none |
| layout.ring_wire_spread_pct (row wire_match) | 0 % | at most 5 % |
| layout.guard_ring_closed (row guard_ring) | 1 | at least 1 |
| ring net capacitance, ring0 to ring3 and ring4 to ring7 | 5.9909, 5.9915, 5.9919, 5.9492 fF | none |
| layout.ring_cap_spread_ff (own row ring_cap_match) | 0.0427 fF | at most 0.05 fF |
| phase-weighted coupling, ring0 to ring3 and ring4 to ring7 | 6.3574, 6.4014, 6.4009, 6.3680 fF | none |
| layout.ring_phase_spread_ff | 0.0441 fF | none |
| balance.balance_ff (own row ring_balance, Sec. 1.5) | 0.0195 to 0.0273 fF | -0.044 to 0.044 fF |

The shields made brbuf 0.12 um wider and the ring 0.6 um wider (439.59 um2 in the .ci/run of
05f5574). The track shield adds about 0.065 fF to the six ring nets that have an opposite track,
which brings the spread of total capacitance from 0.023 fF (buffers shielded only, `signoff
extract` outside CI) to 0.043 fF, and the phase-weighted spread falls from 0.404 fF (layout of
d763a51) to 0.044 fF (doc/design_review.rst, Sec. 10.1). The phase weights are a static estimate: the balance bench, not this figure, is the
measure the specification's rows rest on.

### 1.2 Noise sources

ngspice devices make no noise in a transient, so the ring benches put a current source on every
ring node. `tclsh botari/botari.tcl noise` measures its density and writes botari/noise.table.
One stage (the extracted one once `make geometry` has run, else the schematic) has NOR A
selected and its input held at the trip point by an ideal source. .noise gives the output voltage
density, and a unit AC current into the output gives the output impedance. Their ratio squared
is the stage's current density over frequency, and the density of the source is the white
current that gives the output node the same variance as the stage's own noise.

The source is one XSPICE filesource a deck, with one output current a ring node, linear between
Gaussian samples one sample time T apart. Its one-sided density is

    S(f) = 2 sigma^2 T sinc^4(f T),   so S = 2 sigma^2 T at low frequency,

the low-frequency density of a held sample of the same sigma, which falls as sinc^2. The file
holds unit Gaussians and the model's amplscale gives each output its sigma, so a ring held in
reset gets zero on its outputs while the file stays the same. Botari draws the sequences with
Tcl's generator (Box-Muller), seeded with 1000 times the noise seed plus the challenge index, so
the same seed gives the same sequence on every machine without `setseed`. A file holds 16
columns (the eight nodes of rings A and B), a row every T from 0 to the end of a full-length
transient, four decimals, and the time in ps. `make noise-files` (`tclsh botari/botari.tcl
noise-files`) draws the files of every challenge at noise seeds 1 to 5 (80 files) once a CI run into build/noise, as they depend
on neither the corner nor the mismatch sample. A file is written under a private name and then
renamed, so a parallel run never reads half of one, and a whole file already there is kept.

Before each `tran` the deck points the run folder's noise.txt at the challenge's file (`shell ln
-sfn`), and ngspice reads the whole file again when it sets the circuit up. A file of 1 us of 16
columns at 50 ps costs about 0.03 s a transient to read (a probe deck of 16 resistors and ten
transients, outside the project). Past its last line a filesource gave 0 A in one probe and the
previous file's values in another, and ngspice exits 0 either way. A token such as 1-8358 or
1.83.58 also reads as a number in part without a warning. The bench therefore checks every file
before it writes the deck: its header against the noise seed, challenge and column count, every
value against the format that the draw writes, the value count and time of every row, and the row
count against the transient's end. A short, missing or garbled file fails the bench with the file
named, and a link to a missing file stops ngspice (tests/noise_runs.test, 4.1 to 4.5 and 1.6).

trnoise is not used because it does not repeat under a fixed seed. trrandom repeats, but every
sample is a breakpoint after which ngspice restarts with a tenth of the print step, which gave
2.3 times the time points on the extracted rings. A B source with a pwl() table is slow to read
and cannot change between transients. A filesource sets no breakpoint, so a step longer than T
would pass over samples and lose part of their charge. Every noisy transient therefore holds its
maximum step to the sample time (`tran 50p 1001n 0 50p` in the ring bench), and the study
qualifies the source with that step, the bench's print step of 50 ps and its `xtrtol=7`.

The sample time is the longest of 25, 50, 75, 100, 150, 200, 300 and 400 ps at which a
transient of the stage driven by the source alone gives an output variance within 0.8 to 1.25
of the .noise variance at tt, ss and ff, three times over: with the benches' step and the samples
on the step grid, with the samples half a sample off it, and with a step of T/4. Where the
benches' time points fall depends on the circuit and on the print step, and the variance moves
with it (on the grid at ff, 0.72 at 75 ps against 0.80 at 100 ps). At ff the output node is
widest (1.3 GHz of noise bandwidth), and 100 ps there gives 0.711 half a sample off the grid and
0.784 with the fine step, so the sample time is 50 ps. A first version of the study, with a print
step of 10 ps, passed 200 ps on the grid (0.936 at ff), but a probe of sample 1 at 200 ps outside
CI left one challenge at every corner unsettled for the whole cycle, while every challenge of the
CI populations stops early (doc/design_review.rst, F1 and F4). The figures below are from the
run of `tclsh botari/botari.tcl noise` on the extracted stage (unchanged since commit 0e91786)
that wrote the committed table, on 2026-12-24.

| corner | trip point | density | noise bandwidth | sigma at 50 ps | transient over .noise at 50 ps: grid, half off, fine | the same at 100 ps |
|---|---|---|---|---|---|---|
| tt | 0.900 V | 1.74e-23 A^2/Hz | 515 MHz | 418 nA | 0.950, 0.926, 0.942 | 0.874, 0.837, 0.889 |
| ss | 0.891 V | 1.54e-23 A^2/Hz | 230 MHz | 392 nA | 0.989, 0.977, 0.987 | 0.944, 0.926, 0.961 |
| ff | 0.934 V | 1.54e-23 A^2/Hz | 1,299 MHz | 392 nA | 0.918, 0.863, 0.881 | 0.802, 0.711, 0.784 |

At tt the formula gives 2 x (417.6 nA)^2 x 50 ps = 1.744e-23 A^2/Hz, and with the output's
95.85 kOhm at 1 MHz and 514.5 MHz of noise bandwidth a node variance of (9.08 mV)^2, the .noise
figure. The study's transient measured 8.85 mV rms on the grid and 8.74 mV half a sample off,
where twice or half the density would give 12.8 or 6.4 mV. tests/noise.test repeats the
comparison at tt and ff at 50 and 25 ps and half a sample off the grid, computes the formula from
the table's own columns against a fresh transient, shows that a source of twice the power falls
outside the tolerance and that every transient of the study holds its step to the sample time,
and compares the density's floor between 1 and 30 GHz with 4 k T (gm_n + gm_p) of the two input
devices. tests/noise_runs.test runs challenge 5 at noise seed 3 alone and after a full-length run
of challenge 2 in the same circuit and requires equal waveforms, requires another noise seed to
give different ones, and draws a seed's sequence in a second process and requires the same lines.
Tcl's generator is Park and Miller's, one cycle of 2^31 - 2 states, so two seeds' sequences can
share a stretch. The test searches the files of noise seeds 1 to 5 for a shared stretch and finds
none, while seeds 5 and 8 share one, so `study balance` refuses more than 5 seeds, and a bench
that uses more must widen the search first.

### 1.3 Ring bench

The ring bench (`tclsh botari/botari.tcl bench ring`, botari/bench_ring.tcl) is the command bench
that the ring rows of the specification are judged on. signoff runs it once for each corner and
mismatch sample, 10 samples at each of tt, ss and ff. Its deck includes $SIGNOFF_HEADER and the
extracted $SIGNOFF_NETLIST and holds two brring8 instances (rings A and B) that share the
supply and the challenge sources, so each sample gives two instances and the 10 samples give 20.
The 16 challenges are drawn once from Tcl's generator with seed 2012 and are the same for every
instance and corner. Every ring node carries the noise source of Sec. 1.2 at noise seed 1, and
each transient reads its challenge's file.

The 16 challenges of a run are successive transients of one circuit, so ngspice expands the two
extracted rings once a run and sets the circuit up again at every `tran`. The times of one transient
are given below, after the cycle of the Botari architecture, Sec. 5, shifted by 0.5 ns. They are kept
once, in botari/timing.tcl, and tests/timing.test compares them with brctl's parameters, its
challenge table and the testbenches.

| time | event |
|---|---|
| 0 | the rings sit in the latched state of response 0 |
| 0.5 ns | reset asserted for 4 ns |
| 4.5 ns | release, the evaluation starts |
| 903.5 ns | last time at which a run may stop early (the window less the 1 ns ADC bridge delay) |
| 904.5 ns | the confirmation window opens |
| 1000.5 ns | end of the cycle, brctl stores its flags |
| 1001 ns | end of a full-length run |

Before each challenge every ring node is pulled through 1 kOhm to its level in the latched state
of response 0, until 0.3 ns, and the pull fades out by 0.35 ns. The inner nodes of the stages
therefore start from a real reset after a latched evaluation, not from a DC operating point
(doc/design_review.rst, S4), and the same state before every challenge keeps each response free
of the challenges run before it (finding R3). tests/ring_bench.test runs challenges 0 to 3 of one
schematic sample from the latched state of response 0 and of response 1 and requires equal
responses.

A run stops early once both rings have sat in a valid state for 1 ns, where every ring node lies
within 10 % of a rail and the nodes alternate round the ring, and only when that state began at
least 1 ns before 903.5 ns. A monitor in the deck does this: a B source is 1 while a ring is
valid, a 1 nF capacitor charges at 1 A while both are valid after release and before the limit
and discharges at once otherwise, and `stop when v(hold) > 1` ends the transient. The bench
applies the same rule in Tcl to every waveform it reads and fails the run when the two disagree
by more than 0.25 ns. A run that does not stop goes to 1001 ns. The hold was 5 ns in the first
release. Of the 960 rings of the run before the change, every one reached a valid state after
release and none left it again (doc/design_review.rst, Sec. 9), so 1 ns loses no response.

ngspice goes on with the next command after a `tran` that fails, and a failed transient leaves a
short waveform like a stopped one. The deck therefore echoes a marker before each challenge, and
the bench reads from the log how each transient ended: stopped by the rule (ngspice prints the
stop condition), at full length, or with an error. An error line, a missing or repeated marker, or
a waveform whose end disagrees with the log fails the run with the challenge named. Each `tran`
starts from an empty plot (`setplot new`), so a failed one cannot write the previous challenge's
waveform. Every run writes transients.csv, one row a challenge with its ending, its last time
point and its count of time points.

The response of a ring is its buffered ring0 (resp) at the end of the run. Its settle time is
the last crossing of half the supply on any of its ring nodes after release. A run that stops
early counts as settled, and a full-length run counts as settled when resp does not cross inside
the window as brctl sees it through its 1 ns ADC bridge, from 903.5 to 999.5 ns (finding R2). This is the waveform's flag. The monitor's flag comes from brctl (Sec. 1.4).
For a run that stopped early it is the flag that the monitor must give a node with no further
transition, which the known-answer cycles of every run show that it gives. The figures printed by
each run are listed below.

| figure | meaning |
|---|---|
| inter_hd_pct | HD between rings A and B over the 16 challenges (row inter_hd) |
| hw_pct | ones among the 32 responses of both rings (row hamming_weight) |
| settled_pct | responses that the monitor flags settled and the waveform confirms (row settled), 0 when any flag or reference disagrees with its waveform |
| monitor_agrees | 1 when every flag and all three references agree with their waveforms (row monitor_agrees) |
| waveform_settled_pct | responses settled by the waveform's flag |
| settle_max_ns | the longest settle time of the run |
| early_stop_pct, full_length_runs, transients | transients that stopped early, and the count that went to full length |
| sim_ns, time_points, core_seconds, reference_core_seconds | simulated time and time points summed over the transients, the user and system seconds of ngspice, and those of the known-answer cycles alone |

Every run writes responses.csv in its run folder, one row a ring and challenge, with the
columns corner, sample, ring, challenge, noise_seed, condition, response, settled, settle_ps and
monitor (the monitor's flag), and three rows of ring R with condition reference, one for each
known-answer cycle. Every run also logs each flag that disagrees with its waveform.
The counter (`tclsh botari/counter.tcl build/signoff/brpuf`) shares no code with the bench. It
reads every run folder, recomputes inter_hd_pct, hw_pct, waveform_settled_pct, settled_pct and
monitor_agrees, compares them with each run's printed figures and with the means of
spec/values.csv, requires report.json to hold an item for each of the four rows (their verdicts are
signoff's and are not judged again), and gives the HD over
all pairs of the 20 instances of each corner, as Eq. 1 of "Ultra-Lightweight and Reconfigurable
Tristate Inverter Based Physical Unclonable Function Design" (Sec. III-B-1). It fails on a
missing or garbled file, a duplicated or missing row, a figure that differs, a ring whose 16
settle times repeat those of another instance (a run folder copied under another number), or an all-pairs HD
outside 40 to 60 %. .ci/run runs it after `signoff run`. The cost figures are not recomputed by
the counter, as responses.csv does not hold them.

The two rings share one transient. A test on one schematic sample showed that ring A or B run
alone, with the other held in reset and its sources at zero sigma, gives the same responses,
and the joint run cost 25.9 core-seconds for three challenges against 30.4 for the two rings
one at a time (tests/ring_bench.test, 7.1, in the CI run of fa2c20c). doc/budget.rst gives the same
comparison on the extracted deck. The held ring's outputs of the filesource are at zero sigma and
the file is the same, so the active ring sees the same noise either way.

tests/ring_bench.test also runs challenge 0 of that sample at full length, applies the stop rule
to its waveform and requires the responses, flags and settle times of the stopped part to equal
those of the whole run, and requires the joint run's monitor to stop where the rule does. A
third full-length run releases reset 925 ns late, so that both rings latch inside the window,
and the rule must not stop it.

With brctl in the loop the same test runs challenges 0 to 3 as four transients of one circuit and
again as one deck a challenge, and requires equal challenge bits at 0.1 ns and at release, equal
responses, settle times, waveform flags and monitor flags. It also breaks the `tran` line of the
middle challenge of a three-challenge circuit (a start time past its end) and requires the run to
fail with that challenge named.

The figures below are from the `signoff run` in .ci/run on a clean clone of commit a5493ee, on
2026-12-24, with the ring balanced as in Sec. 1.1 and 1.5, brctl in the loop, all challenges of a
run in one circuit and the filesource noise of Sec. 1.2. Each is the mean over the 10 samples of a
corner, with the least and greatest sample in brackets. The all-pairs HD is the counter's, over
the 20 instances of each corner.

| corner | inter_hd_pct (row inter_hd, 40 to 60 %) | hw_pct (row hamming_weight, 40 to 60 %) | all-pairs HD | settled_pct (row settled, at least 80 %) | monitor_agrees |
|---|---|---|---|---|---|
| tt | 54.4 % (31.25 to 81.25) | 44.1 % (21.9 to 71.9) | 51.0 % | 100 % | 1 in 10 of 10 samples |
| ss | 50.6 % (31.25 to 75) | 44.7 % (25 to 68.75) | 50.2 % | 100 % | 1 in 10 of 10 samples |
| ff | 58.1 % (31.25 to 81.25) | 44.7 % (25 to 75) | 51.2 % | 100 % | 1 in 10 of 10 samples |

Every one of the 480 challenges stopped early, so every response is settled. The settle times of
the 320 responses of a corner are given below.

| corner | median | 90th percentile | longest |
|---|---|---|---|
| tt | 1.20 ns | 21.8 ns | 194.8 ns |
| ss | 2.53 ns | 43.1 ns | 251.7 ns |
| ff | 0.59 ns | 10.5 ns | 76.5 ns |

With the trrandom sources at 100 ps (.ci/run of 69a9ded, the same in that of 5d203ca) the
inter-HD was 49.4, 50.6 and 58.75 %, the weight 44.1, 45.3 and 45.0 %, and the median settle
times 1.23, 2.35 and 0.60 ns. The new noise draw moved 20, 16 and 11 of the 320 responses at tt,
ss and ff, and 42 of the 47 had taken longer than 2 ns to settle before (doc/design_review.rst,
Sec. 11.1).

Before the ring was balanced (CI run of 6b98e52, the same in the .ci/run of 3af1e85), the weight
was 57.2, 56.6 and 62.5 % at tt, ss and ff, and ff missed the row. The inter-HD was 44.4, 46.9
and 42.5 %, and the median settle times 0.89, 1.40 and 0.51 ns. A ring that no longer leans
toward one state takes longer to resolve, so the balanced ring costs more to simulate (doc/budget.rst,
Sec. 1.1). The weight of this fixed population sits about 5 points below 50 % at every corner.
With the buffers shielded but not the tracks, a balance of 0.07 to 0.11 fF brought it to 50.0 to
50.6 %, which the sensitivity of Sec. 1.5 accounts for, so the offset comes from the draw of the
10 seeds and not from the layout (doc/design_review.rst, Sec. 10.2). Inter-HD at ff lies 1.9
points inside its limit (1.25 with the trrandom sources).

The fault nor_pulldown_4x (tests/faults/nor_pulldown_4x.patch) widens the two NOR pull-downs
of stage XS3 to four times wn_in in the ring netlist and the layout. Its rerun must fail the
inter_hd row. Its rerun in the .ci/run of a clean clone of a5493ee, on the balanced ring with the
filesource noise, gave an inter-HD of 30 to 35 % over the three corners (33.1 to 36.9 % with the
trrandom sources, .ci/run of 5d203ca), so signoff counts it caught (8.75 to 20.6 % on
the ring before, .ci/run of 3af1e85). Run outside CI with all rows and
without brctl, the patched design of fa2c20c gave the figures below. Both rows leave their limits at every corner, and the
fault's entry names inter_hd, the row that the clean design meets.

| corner | inter_hd_pct | hw_pct |
|---|---|---|
| tt | 16.3 % | 91.9 % |
| ss | 21.3 % | 88.8 % |
| ff | 8.8 % | 95.6 % |

The patch also makes XS3 1.26 um taller and moves the row A side of the guard ring, which adds
about 0.18 fF to ring3, so the row ring_cap_match fails on it as well.

### 1.4 Controller

brctl (rtl/brctl.v) is the digital side of the PUF: the challenge sequencer, the reset and
evaluate cycle and three settling monitors. A 1 GHz clock counts 1,000 periods a cycle. Reset is
asserted for the first 4, the ring evaluates for the other 996, and the last 96 (904 to 1000 ns)
are the confirmation window. At the end of each cycle brctl stores each response and its flag
and steps to the next of the 16 challenges, which it holds in a table of the list that the ring
bench draws (Sec. 1.3). Its ports are listed below.

| port | direction | use |
|---|---|---|
| clk | in | 1 GHz clock |
| run | in | 0 holds the sequencer idle; the first rising clock edge with run = 1 starts count 0 |
| first[3:0] | in | challenge index of the first cycle, taken while idle |
| hold | in | 1 keeps ring reset asserted for the whole cycle (known-answer cycles) |
| resp_a, resp_b | in | responses of rings A and B |
| reference | in | known-answer input, watched by the third monitor |
| rst | out | ring reset, from a register |
| c[7:0], cb[7:0] | out | challenge bits and their complement |
| index[3:0] | out | challenge index of the cycle |
| response_a, response_b | out | each response at the end of the cycle |
| settled_a, settled_b, settled_ref | out | 1 when the input made no transition inside the window of the last cycle |
| valid | out | 1 from the end of the first cycle |

c and cb come from one value, cb its complement, and an assertion holds cb equal to the
inverse of c in simulation, because c = cb = 0 holds every ring node high through reset. While
idle both are read from the table without a clock, so that a simulator's operating point sees
the challenge. Each monitor marks an edge of its input with a flop clocked by the input's own
edge, which the window enables, and the clocked side copies the mark into a base flop on every
edge while the window is closed. A pulse shorter than a clock period inside the window is
therefore caught, and no flop has two writers.

The Icarus testbenches in tb/ (`make tb`, tb/run.sh) run brctl stand-alone with a response whose
last edge is at 903 ns, one with an edge inside 904 to 952 ns, one inside 952 to 1000 ns, a pulse
of 0.3 ns inside the window, a stop of run during evaluation, the challenge sequence against the
list with the reset and hold timing, and the three known-answer cycles. Each fails on a wrong
flag. `verilator --lint-only -Wall rtl/brctl.v` passes with two waivers explained in the source.

`make rtl` verilates brctl and links it with Botari's own d_cosim shim (rtl/brctl_shim.cpp) into
build/rtl/brctl.so, with Verilator's default -Os and the cosim.h and cmtypes.h headers of the
ngspice on PATH. It writes the port lists inputs.h and outputs.h from Verilator's model header and
fails when a port gets no line there. In the ring bench brctl drives rst, c and cb of both rings through DAC bridges
with 20 ps edges and watches respa, respb and the reference through ADC bridges with the 1 ns
delay of the architecture. An XSPICE d_osc gives the clock, whose rising edges fall at 0.5 ns past
each nanosecond, so count 0 starts at 0.5 ns as in Sec. 1.3. d_cosim takes the ports in the order
that Verilator's model declares them, which is not the order of the source, so the bench reads
that order from the build (build/rtl/brctl_obj_dir/inputs.h and outputs.h). Before its first
challenge every run drives three known-answer cycles in a deck of brctl, its bridges and the
reference source alone, with the response inputs tied low, rst held and a maximum step of 1 ns,
and reference edges 900, 930 and 980 ns into cycles 1, 2 and 3. brctl must flag the first settled
and the other two not. The rings play no part in these cycles, and the deck cost 0.19 to 0.37
core-seconds a run in the .ci/run of a clean clone of 3af1e85, against 11 to 19 with the two
extracted rings in it (CI run of 6b98e52). Each run also checks that brctl
applied the listed challenge before reset.

The project carries its own shim because ngspice 45's Verilator shim keeps the last value of every
output in a static table that its set-up never clears, and passes on only the bits that differ
from it. d_cosim calls the set-up at every `tran`, so in the second transient of one circuit the
bits that were already 1 never reached their bridges (the ring saw c = 0100 0000 for challenge
1). Botari's shim keeps that table with each model instance and fills it at set-up with a value
no output can hold, so the first step of every transient reports every output. d_cosim itself
passes on only the outputs that differ from its own copy, and that copy can still hold values of
an earlier transient, so the shim reports every output as unknown at the first step and the
levels at the next, a picosecond or so later. tests/shim.test
runs challenges 0, 1 and 0 as three transients of one circuit of brctl alone and requires each
transient's c and cb at 0.1 ns and 1.9 ns to equal the challenge table. With ngspice's shim the
second and third transients fail there (c = 0x40 and 0xa0 for 0x47 and 0xa7, in a run of the test
against a library built by `ngspice vlnggen` outside the project on 2026-12-24). d_cosim calls the
shim's clean-up only when the circuit is reset, so each transient of a run leaves one small brctl
model allocated. ngspice 45 runs no XSPICE event after a `destroy` of the plots without a
`reset`, so the bench keeps its plots. d_cosim does not step the model at the operating
point, so brctl's outputs are low there and the challenge reaches the ring at the first time
step, about 1 ps in, while the pull of Sec. 1.3 still holds the ring in its latched state. XSPICE lowers trtol to 1 when a deck holds A devices. The bench
sets it back to 7 (`set xtrtol=7`), the value of every deck without brctl, because brctl's
events are breakpoints of their own.

The fault halved_confirmation (tests/faults/halved_confirmation.patch, build `make rtl`) halves
the window to 48 periods. The second known-answer reference is then flagged settled, so every
run prints settled_pct as 0 and the row settled fails. Its rerun in the .ci/run of a clean clone
of 5d203ca gave settled 0 % in every sample. Under the patch four of the seven
testbenches fail, among them the edge inside 904 to 952 ns and the known-answer cycles.

### 1.5 Balance bench

The balance bench (`tclsh botari/botari.tcl bench balance`, botari/bench_balance.tcl) measures
how far the drawn ring leans toward one response. signoff runs it once at each corner, with
mismatch off. Its deck holds one brring8 instance of the extracted netlist, its reset and
challenge sources, the ring bench's starting state and stop rule, no noise, and a capacitor from
every ring net to ground. For a value C, each even ring net gets C when C is positive and each
odd one gets -C when C is negative. For challenges 0x00 and 0xff, which select every stage's one
path and then its other, the deck runs the ring at C = -1 fF and +1 fF, which must latch in
opposite states, and then bisects between them in eight steps. The bisection runs inside the
ngspice control script, one transient of one circuit a step, and echoes each step's C to the log.
The bench reads every step's waveform, requires the ring to have latched and held for 1 ns before
the end of the cycle (a run that ends undecided fails the bench), replays the bisection from the
responses and requires the logged C of every step to match. The balance is the middle of the last
bracket, 0.0078 fF wide. The bench prints balance_0_ff and balance_255_ff, and balance_ff, the one
of larger size, which the project's own row ring_balance holds within 0.044 fF of zero.

The limit comes from the Hamming weight's sensitivity, measured with 1 fF on ring0 of both rings
in the ring bench's population: at most 17 points for each fF on one node. A balance loads four
nets, so 0.044 fF moves the weight by about 3 points (doc/design_review.rst, Sec. 10.1). The
figures of the committed layout are given below, from the `signoff run` in .ci/run on a clean
clone of commit 5d203ca. Each corner took 20 transients, every one stopped early.

| corner | balance_0_ff | balance_255_ff | balance_ff (row ring_balance, -0.044 to 0.044 fF) | core-seconds |
|---|---|---|---|---|
| tt | -0.0039 fF | 0.0195 fF | 0.0195 fF | 8.43 |
| ss | -0.0039 fF | 0.0273 fF | 0.0273 fF | 9.04 |
| ff | -0.0039 fF | 0.0273 fF | 0.0273 fF | 7.77 |

Before the fix the same bench gave 0.168 to 0.238 fF (doc/design_review.rst, Sec. 10.1).

The bisection was compared once with a second simulation, the nominal ring under noise with the
balance added to the even nets (`tclsh botari/botari.tcl study balance -corner tt -added FF`, the
ring bench's 16 challenges at noise seeds 1 to 3 in both rings with the trrandom sources at 100 ps,
run outside CI on 2026-12-24).
On the layout of d763a51, before the fix, whose balance at tt was 0.191 fF, the weight was 100 % with nothing added, 41.7 % with 0.191 fF
and 0 % and 95.8 % with twice and half of it. The study deletes build/botari/balance when it
starts, so two studies must not run at once in one tree.

The fault ring1_coupling (tests/faults/ring1_coupling.patch, build `make layout`) draws a vss
strip on metal4 under ring1's track, about 0.5 fF on ring1 alone. Its rerun must fail
ring_balance. Its rerun in the same .ci/run gave 0.137, 0.145 and 0.145 fF at tt, ss and ff, so
signoff counts it caught.

### 1.6 Ring noise bench

The ring noise bench (`tclsh botari/botari.tcl bench ring_noise`, botari/bench_noise.tcl) is the
bench of the rows intra_noise and intra_ripple and of the stretch rows intra_noise_max and
intra_drop_settled. It runs once for each corner and mismatch sample, 10 samples at each of tt,
ss and ff, on the deck of the ring bench (Sec. 1.3): the two extracted rings, their noise
sources, the stop rule and the timing of the cycle. It costs about 11,600 core-seconds, which
puts the sign-off run over its budget (doc/budget.rst, Sec. 4), so it is not part of
signoff/brpuf.toml yet and its rows stay in signoff/pending. `signoff run
signoff/noise/ring_noise.toml` or `signoff sim signoff/noise/ring_noise.toml ring_noise` runs it
with the rest of brpuf, outside CI, after `make noise-files`. The rings run the 16 challenges of the ring
bench seven times a sample, each time as successive transients of a circuit of its own, as listed
below.

| run | supply | noise seed |
|---|---|---|
| nominal, five runs | the corner's VDD | 1 to 5 |
| ripple | a square wave between VDD and VDD - 50 mV, 100 ns period, 1 ns edges | 1 |
| drop | 0.9 x VDD | 1 |

The ripple falls at the start of each period, holds for 49 ns, rises and holds for 49 ns. Before
each challenge the deck moves its delay so that the wave stands 1/16 of its period further on at
release than for the challenge before, so challenge 0 meets the start of the fall at release and
challenge 15 meets 15/16 of the period. ngspice takes the negative delay as a wave already
running at t = 0. tests/ring_noise.test runs the deck's own supply line and alter lines into a
resistor and holds both levels, the fall 0.5 ns after release, the period, the half period and
the step of 6.25 ns between two challenges to their hand values.

The drop circuit is written with 0.9 x VDD in every level that ngspice expands when it reads the
deck: the supply, the reset and select sources, the start levels and the stop rule's rails. A
level expanded from the corner's VDD would not follow a supply altered inside a running circuit
(design review 5.4 of the architecture), so every supply runs in a circuit of its own, and each
noise seed too. tests/ring_noise.test runs a challenge at 0.9 x VDD after a challenge at VDD in one
circuit, with the supply altered between them, and in a fresh circuit. The fresh one stops once
the ring latches, and the shared one runs to full length, because its high rail stays at 0.9 x
1.8 V, which the altered supply's nodes never pass.

The noise bench drives reset and the challenge with voltage sources, as the balance bench does,
and has no brctl in its deck. Its figures need no settled flag of the monitor, and d_cosim added
6 and 17 % to the cost of ss samples 1 and 2 (doc/budget.rst, Sec. 4). The two drives give the same
responses (tests/ring_bench.test, 7.5), and the seed-1 circuits of the run below gave the ring
bench's responses in 957 of 960. A response, its settle time and its settled flag are the ring
bench's, from the waveform (Sec. 1.3). The figures of a run are defined below.

| figure | definition |
|---|---|
| intra_noise_pct | for each ring, the HD between its 16 responses at two noise seeds, averaged over the 10 pairs of seeds 1 to 5, as a share of 16 bits; then the mean of rings A and B (row intra_noise) |
| intra_noise_max_pct | the larger of the two rings' figures above (row intra_noise_max, held in every sample) |
| intra_ripple_pct | the HD of the 32 responses of both rings between the ripple run and the nominal run at seed 1, as a share of 32 (row intra_ripple) |
| intra_drop_settled_pct | among the responses settled in both the drop run and the nominal run at seed 1, the share that differ (row intra_drop_settled); a run with none fails |
| drop_settled_responses | the count of those responses, of 32 |
| responses_within_2ns, responses_within_10ns, responses_after_25ns | responses whose seed-1 settle time is at most 2 ns, at most 10 ns, or more than 25 ns |
| pair_flips_within_2ns, pair_flips_within_10ns, pair_flips_after_25ns | over the responses of each class, the seed pairs of the 10 that disagree |
| core_seconds, sim_ns, time_points, full_length_runs, transients | summed over the seven circuits, as for the ring bench, and core_seconds_CONDITION_SEED for each circuit |

The intra-HD of a latch-time class over a corner is 100 x pair flips / (10 x responses), pooled
over the 10 samples, which the counter prints. Every run writes responses.csv, one row for each
ring, challenge, condition and noise seed, with the columns corner, sample, ring, challenge,
noise_seed, condition (nominal, ripple or drop), response, settled and settle_ps, 224 rows in
all, and transients.csv with the condition and seed of each transient. The counter reads every
ring_noise run folder, recomputes every figure above from responses.csv, compares each with the
printed one, the means of spec/values.csv and the per-sample values of intra_noise_max, and fails
on a missing folder, file, row, noise seed or figure, on a garbled line and on an unknown
condition (tests/counter.test, 7.x). A run folder with neither spec/ring_noise nor a row of the
bench in values.csv is counted for the ring bench alone, and the counter says so.

The bench ran inside `signoff run` once, in the .ci/run of a clean clone of commit 12e5287 on
2026-12-25, when signoff/brpuf.toml still held it. Its figures are given below, each the mean
over the 10 samples of a corner with the least and greatest sample in brackets, and for
intra_noise_max the greatest sample. The counter recomputed all 30 runs and agreed.

| corner | intra_noise_pct (row intra_noise, at most 5 %) | intra_noise_max_pct (stretch, at most 5 % in every sample) | intra_ripple_pct (row intra_ripple, at most 5 %) | intra_drop_settled_pct (stretch, at most 5 %) |
|---|---|---|---|---|
| tt | 3.81 % (0 to 16.25) | 28.75 % | 1.25 % (0 to 3.13) | 6.88 % (3.13 to 18.75) |
| ss | 4.56 % (0 to 6.88) | 13.75 % | 0.63 % (0 to 6.25) | 5.00 % (0 to 12.5) |
| ff | 3.13 % (0 to 8.13) | 8.75 % | 1.25 % (0 to 6.25) | 5.94 % (0 to 15.63) |

Both binding rows were met at every corner, intra_noise at ss by 0.44 points. Twelve of the 30
samples had a ring over 5 %, so intra_noise_max was missed, and intra_drop_settled was missed at
tt and ff. Every response settled in both the drop and the seed-1 runs. One tt sample (9) gave
16.25 % and has a ring at 28.75 %. The noise flips by seed-1 latch time, pooled over the 20
instances of a corner, are given below, with the count of responses of the 320 in each class.

| corner | latched within 2 ns | within 10 ns | after 25 ns |
|---|---|---|---|
| tt | 1.01 % of 199 | 1.77 % of 249 | 21.5 % of 26 |
| ss | 1.07 % of 149 | 1.97 % of 203 | 12.5 % of 61 |
| ff | 1.37 % of 233 | 1.14 % of 280 | 30.0 % of 10 |

The responses that latch after 25 ns are 3 to 19 % of a corner and flip 12 to 22 times as
often as those that latch within 2 ns, so the settling tail sets both the margin of intra_noise
and the cost of the bench.

## 2. Use

Two commands do all the work on a fresh clone.

| command | what it does |
|---|---|
| `make` | prints the equations, writes the netlists, draws the layouts and writes their LEF views in Magic, builds brctl's Verilator library, compares the stage's schematic diffusion geometry with its extracted layout, draws the ring benches' noise files into build/noise, and runs `signoff run` on every configuration in signoff/ |
| `make tb` | runs brctl's Icarus testbenches and ends with a line `N passed, N failed` |
| `make test` | first builds what the suites read and `make` would build: brctl's Verilator library, the stage's layout and its extraction (`signoff extract`), and the noise files; then runs every tcltest suite in tests/ and ends with a line `N passed, N failed`. On a fresh clone, with an unset HOME, the build took 30 s and the whole target 5 min 55 s on 8 cores (run of 2026-12-25 on the working tree of issue 25) |

After `signoff run`, CI runs the counter over its run folders (`tclsh botari/counter.tcl
build/signoff/brpuf`, Sec. 1.3). CI also prints the stage bench's figures on the extracted
netlist at tt, ss and ff with `signoff sim signoff/brpuf.toml stage`. No row of the
specification judges them yet. `signoff sim signoff/brpuf.toml ring --corner tt --samples 2`
runs the ring bench on two samples while designing (about 100 s on two cores).
`signoff sim signoff/brpuf.toml balance` runs the balance bench at tt, ss and ff in under 10
core-seconds a corner, so a layout change can be checked against ring_balance before the ring
bench runs. `tclsh botari/botari.tcl study balance -corner tt -added FF` runs the nominal ring
under noise with FF fF on the even nets (about 400 core-seconds with the trrandom sources, not
run in CI, not timed again since). It draws the noise files of its seeds itself.

The committed LEF views in lef/ are Magic's `lef write` of the built layouts. `signoff run`
checks each against its layout and compares it with the one just built (`[[rebuilt]]`), so a
layout change must be committed with its new LEF from build/lef/.

Every layout generator runs under layout/run.tcl, which makes Magic exit non-zero when the
generator raises an error and removes the cell's GDS and .mag, so a failed build stops `make` and
leaves no earlier view behind.

`tclsh botari/botari.tcl noise` rewrites botari/noise.table (178 core-seconds and 73 s wall with
four runs at once in the run of 2026-12-24 that wrote the committed table, not run in CI, which compares the committed table with fresh .noise
runs instead). A ring bench run on its own (`signoff sim`) needs the files of `make noise-files`
and fails without them. Other targets are
`make size` (runs the sizing equations and rewrites the sizing record; not
run in CI), `make crossings` (runs the stage bench at the corner crossings, doc/crossings.rst)
and `make lock` (copies the locked specification into signoff/).

## 3. Sign-off

`signoff` is a tool that the project needs and does not contain. It runs the kit's DRC, LVS
and extraction, simulates the project's benches on the extracted netlists at tt, ss and ff,
and holds every figure against the locked specification in signoff/brpuf.limits.toml. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
is on the list in signoff/pending, which CI prints on every run. No release is cut while that
list holds a row.

## 4. Tools

The tools used are listed below. .ci/run looks for each one and installs a missing one from
Debian's packages (`apt-get install`, only the packages that are missing), so a second run
installs nothing.

| tool | used for | Debian package |
|---|---|---|
| tclsh 8.6 with tcllib | Botari itself and its tcltest suites | tcl8.6, tcllib |
| Python 3.11 or later ($PYTHON_EXE, else python3) | reads the limits files with its standard tomllib | python3 |
| ngspice 45 | every simulation, in batch mode with one thread | ngspice (Debian serves 44.2, the nearest version) |
| Magic 8.3 | layout generators, extraction | none served; .ci/run stops with a message when Magic is missing |
| netgen | LVS, run by signoff | netgen-lvs |
| KLayout with $PYTHON_EXE | the kit's DRC deck, run by signoff, and the ring's geometry bench | klayout; the Python module from PyPI (klayout) when $PYTHON_EXE lacks it |
| Verilator, Icarus Verilog, g++ | the controller brctl: its d_cosim library and its testbenches | verilator, iverilog, g++ |
| signoff | sign-off | installed on the machine, not a package |

The sky130A kit is expected under $PDK_ROOT.
