# CPU time of the benches

The sign-off run is dominated by the eight levels runs (four corners, two ranges), then by the 48 INL
sweeps and the 80 PSRR runs. This note records where a levels run spends its time and every bench
setting that we compared, each against the slower setting on the same run, as the CPU budget of the
plan asks. A setting is taken only if it moves no level or INL figure by more than 0.02 LSB and no
settling time by more than 10 ps.

## Where a levels run spends its time

On the sliced schematic at tt (4 mA), the first 200 ns of the levels bench took 9117 time points and
30797 Newton iterations, about 185 points per 5 ns cycle. Half of the points sat in two bursts, one at
CLK falling (the switches and outputs) and one at CLK rising (every driver's clock buffer and latch),
and about 50 per cycle came from the 100 ps maximum step between the bursts. Two things explain the
density. ngspice lowers trtol from 7 to 1 as soon as an XSPICE device is present (the decoder's d_cosim
instance and its bridges), and its charge tolerance of 1e-14 C is the limit for every small node.

## Device bypass

Device bypass was on in every transient bench of the first cut. It turned out to be the largest error
source of the levels bench. Against a run with reltol = 1e-4, the deck as it stood moved levels by up
to 0.094 LSB, while the same deck with `bypass=0` stayed within 0.013 LSB. Bypass keeps a device's last
currents while its terminal voltages move by less than the tolerance, so the 255 unit sources can keep
stale currents while VBN moves by a fraction of a millivolt, which is a fraction of an LSB at full
scale. The same cause was behind the level drift at ss_hot (see the failure notes). We therefore turned bypass off in the levels, settle and power
benches. That fixes an error and is not a speed setting, so the later settings are measured against
the deck with bypass off.

## Settings compared on the levels bench

Every row is the first 200 ns of the levels bench at tt in the 4 mA range on the sliced schematic
(commit 803b502 plus the setting), compared at the 38 sampling instants of that window (90 % of each
period after CLK falling). "Base" is the deck as it stood, with bypass on, and "bypass off" is the
same deck with `bypass=0`. The last column compares with base plus `reltol=1e-4`.

| Setting | Time points | Iterations | Largest move against base (LSB) | Against bypass off (LSB) | Against reltol = 1e-4 (LSB) |
|---|---|---|---|---|---|
| base (bypass on) | 9117 | 30797 | 0 | 0.093 | 0.094 |
| base, reltol = 1e-4 | 18464 | 60827 | 0.094 | 0.013 | 0 |
| base, 100 ps edges on the decoder's clock copy | 9179 | 30805 | 0.811 | 0.860 | 0.860 |
| base, 500 ps maximum step | 8520 | 29678 | 0.125 | 0.121 | 0.123 |
| base, abstol = 1e-9 | 9157 | 30446 | 0.071 | 0.112 | 0.115 |
| base, abstol = 1e-9 and vntol = 1e-5 | 9214 | 30107 | 0.409 | 0.413 | 0.410 |
| base, trtol = 3 | 6601 | 23156 | 0.357 | 0.309 | 0.296 |
| base, trtol = 7 | 5299 | 19160 | 0.247 | 0.325 | 0.327 |
| base, chgtol = 1e-13 | 5241 | 18716 | 0.229 | 0.191 | 0.191 |
| base, chgtol = 1e-12 | 3856 | 14686 | 0.690 | 0.691 | 0.691 |
| bypass off | 9068 | 30411 | 0.093 | 0 | 0.013 |
| bypass off, trtol = 7 | 5257 | 18691 | 0.093 | 0.000 | 0.013 |
| bypass off, chgtol = 1e-13 | 5179 | 18240 | 0.093 | 0.000 | 0.013 |
| bypass off, trtol = 7, chgtol = 1e-13 | 3906 | 14198 | 0.093 | 0.000 | 0.013 |
| bypass off, trtol = 7, chgtol = 1e-12 | 3692 | 13399 | 0.093 | 0.000 | 0.013 |
| the same with trtol = 15 | 3692 | 13399 | 0.093 | 0.000 | 0.013 |
| the same with reltol = 2e-3 | 3710 | 13337 | 0.093 | 0.000 | 0.013 |
| bypass off, trtol = 7, chgtol = 1e-12, 250 ps maximum step | 2730 | 11271 | 0.093 | 0.001 | 0.013 |
| bypass off, trtol = 7, chgtol = 1e-12, 500 ps maximum step | 2447 | 10578 | 0.093 | 0.001 | 0.013 |
| bypass off, chgtol = 1e-13, 500 ps maximum step | 4372 | 16488 | 0.093 | 0.000 | 0.013 |
| bypass off, chgtol = 1e-12, 500 ps maximum step (taken) | 2842 | 11962 | 0.093 | 0.000 | 0.013 |
| bypass off, chgtol = 1e-12, 1 ns maximum step | 2836 | 11949 | 0.093 | 0.000 | 0.013 |
| bypass off, chgtol = 1e-11, 500 ps maximum step | 2448 | 10358 | 0.093 | 0.000 | 0.013 |

trtol is set with `set xtrtol=7` in the control section, because ngspice overrides the option when
XSPICE devices are present. With bypass on, every looser setting moved levels by 0.07 to 0.8 LSB,
because the bypass error then landed on other time points. With bypass off, none of them moved a level
by more than 0.001 LSB.

The levels deck also checks the decoder's alignment (below), and that check ruled out two of them. A
whole levels run at tt with trtol = 7 put DIN 65 ps from tdec and failed, because XSPICE then handles
the decoder's events at coarser time points. In the 200 ns runs, trtol = 7 gave 41 and 65 ps on the
rising and falling DIN and so did chgtol = 1e-11, while bypass off with chgtol = 1e-12 gave 20 and 2 ps
(bypass off alone, 15 and 16 ps). The levels bench therefore takes bypass off, chgtol = 1e-12 and a 500 ps
maximum step, with trtol left at the 1 that XSPICE sets: 2.6 times fewer iterations than base, each about
30 % dearer without bypass, so about half the CPU time.

The whole levels run at tt in the 4 mA range on the extracted core (commit 01e658e) confirms it. With
bypass off and the default tolerances it gave level_err_lsb = 0.0444 and level_ideal_err_lsb = 0.1325
in 3659 CPU-seconds, and with the settings taken 0.0443 and 0.1323 in 1227 CPU-seconds, with no sample
more than 0.0005 LSB apart and DIN 18 and 20 ps from tdec. Both ran while the machine was fully loaded.

## Decoder clock, event time points and trtol

On the extracted core the levels bench with those settings still took about 23 CPU-minutes a run. A
200 ns window at tt in the 4 mA range (commit 26776db) had 2874 time points and 11861 Newton iterations,
and 68 points in every 5 ns cycle. Two of every three came after breakpoints. ngspice cuts the step to a
tenth of the next breakpoint interval after each one, then lets it double back to the maximum, and the
decoder's analog clock copy had 1 ps edges, so each of its two edges in a cycle cost about 16 points. The
copy fed an adc_bridge, which reports a crossing only at a time point, and needed those edges to hold
its instant.

The decoder's clock is now digital: a d_source reads its edges from build/patterns/clock.vec and a
d_buffer delays them by 1 ns less the advance, so no analog edge is left. That alone left the levels as
they were and took a quarter of the iterations. It also showed a timing fault of the deck as it stood. A
bridge starts DIN's ramp at the decoder's event, which the analog solver does not see, so when a step
passes over the event the ramp starts up to one step early. In the main run DIN came 54 ps earlier than
in the calibration runs, whose maximum step is shorter. With trtol at 7 the same gave 66 ps and failed the
alignment check. A pulse source now puts a breakpoint on every decoder event, with its other edge on the
pin clock's rise so that it adds none of its own, and DIN then sits where the calibration put it. With
that in place the usual trtol of 7 is safe, and `set xtrtol=7` restores it, because ngspice sets 1 as soon
as XSPICE devices are present.

| 200 ns at tt, 4 mA, extracted core | Time points | Iterations | align_err_ps | Largest level move (LSB) |
|---|---|---|---|---|
| deck as it stood | 2874 | 11861 | 20.5 | reference |
| analog clock copy with a 1 ns falling edge | 2646 | 11073 | 20.5 | 0.0002 |
| digital decoder clock | 1851 | 8643 | 22.2 | 0.0000 |
| the same, trtol 7 | 1337 | 6784 | 65.8, fails | not taken |
| the same, trtol 7, chgtol 1e-11 | 1309 | 6602 | 65.8, fails | not taken |
| digital clock, event breakpoints, trtol 1 | 2245 | 9825 | 18.1 | 0.0000 |
| digital clock, event breakpoints, trtol 7 (taken) | 1599 | 7647 | 17.0 | 0.0004 |
| the same, 1 ns maximum step (taken) | 1529 | 7432 | 17.0 | 0.0001 against the row above |
| the same, chgtol 1e-11 | 1482 | 7502 | 17.0 | 0.0047, not taken |
| the same, bridges on DIN without the kit buffers (taken) | 1573 | 7454 | 2.4 | 0.0000 |
| pin clock as a tanh of a sine, trtol 7 | 865 | 5159 | 280, fails | not taken |

The smooth pin clock has no breakpoints at all, and with trtol at 7 the solver then stepped over the CLK
pin's edges: the second and third rising edges came 5.06 ns apart. The kit buffer on each DIN stood for a
flop's output stage. DIN now comes straight from the bridges with 100 ps edges, which the drivers' input
inverters take as well, and the delay of the 19 buffers (6 % of the run) no longer needs calibrating.

The whole levels run confirms it. At tt in the 4 mA range the deck as it stood gave level_err_lsb =
0.0437, level_ideal_err_lsb = 0.0333 and ramp_step_err_lsb = 0.0404, and the deck with the settings
taken gave 0.0439, 0.0333 and 0.0405 in 759 CPU-seconds, with no sample of the 275 more than 0.0008 LSB
apart and DIN 2.4 ps from tdec. At ff_split in the 1 mA range, where DIN had been 44.8 ps from tdec in
the last sign-off run, it is now 1.5 ps off, with 0.094, 0.558 and 0.088 LSB against that run's 0.095,
0.558 and 0.088 LSB, in 782 CPU-seconds. Both ran with about six other simulations on the machine.

## Settle and power benches

| Bench at tt on the extracted core, setting | CPU | Figure |
|---|---|---|
| settle, bypass on (as it stood) | 256 s | 1.0765 ns, VBN peak 0.314 mV |
| settle, bypass off (taken) | 316 s | 1.0318 ns, VBN peak 0.296 mV |
| settle, bypass off, chgtol = 1e-12 | 214 s | 1.1562 ns, not taken (124 ps) |
| settle, bypass off, chgtol = 1e-12, trtol = 7 | 180 s | 0.9036 ns, not taken (128 ps) |
| power, 4 mA, bypass off | 522 s | 9.342 mW |
| power, 4 mA, bypass off, chgtol = 1e-12 | 217 s | 9.409 mW |
| power, 4 mA, bypass off, chgtol = 1e-12, 500 ps maximum step (taken) | 214 s | 9.443 mW |

The settling time is read where the output enters the ±0.5 LSB band, 0.8 mV at a level of about 1.6 V,
so it moves with the waveform's finest detail. Reference runs with reltol = 1e-4 and a 10 ps maximum step
put it at 1.1789 ns at tt, on the deck with the digital decoder clock (1.1763 ns on the deck as it stood).
With the default 100 ps maximum step the bench read about 140 ps early, on both decks.

| Settle at tt on the extracted core, setting | CPU | Settling time |
|---|---|---|
| deck as it stood (analog clock copy) | not timed | 1.0328 ns |
| digital decoder clock and event breakpoints | not timed | 1.0547 ns |
| the same, reltol = 1e-4 | 454 s | 1.1399 ns |
| the same, 10 ps maximum step | 547 s | 1.1800 ns |
| the same, reltol = 1e-4 and 10 ps maximum step (reference) | about 860 s | 1.1789 ns |
| bridges on DIN without the kit buffers, default step | 247 s | 1.0417 ns |
| the same, 20 ps maximum step | 347 s | 1.1628 ns |
| the same, 20 ps maximum step, trtol 7 (taken) | 302 s | 1.1691 ns |
| the same, 10 ps maximum step, trtol 7 | 503 s | 1.1736 ns |

The settle bench now takes a 20 ps maximum step with trtol at 7, 10 ps from the reference at the cost of
the old default. The power figure moves by 1.1 % with the levels bench's settings, which the 20 mW limit
leaves room for, and the power bench takes them, and trtol at 7 as well: 9.486 mW became 9.508 mW at tt in
the 4 mA range, and the run took 139 s of wall time against 229 s beside the same load. CPU times were
taken while other simulations shared the machine and carry about 30 % of noise between runs, so the counts
of time points and iterations are the better guide.

Only the settling tails need the 20 ps step, for about 2.5 ns after each of the pattern's four
full-scale steps, and the plateaus between them only have to stay inside the band. We tried a time-step
grid on the tails: a PWL source of its own with a corner every 20 ps from each stepping CLK falling edge
to 2.5 ns after it, and the 100 ps maximum step elsewhere. ngspice lands a time point on every corner,
but after each one it also drops to first order and restarts with a tenth of the corner interval, so a
tail got about 510 points against 132 with the 20 ps step. Both decks ran at four corners (`signoff sim
signoff/gyra.toml settle --corner tt,ss_cold,ss_hot,ff_split -j 2`, commit f22ee2b, extracted core),
and the tt run of each was repeated by hand, both decks side by side, for a CPU time under the same load.

| Settle on the extracted core | Corner | Time points | Run time | settle_ns | vbn_peak_mv |
|---|---|---|---|---|---|
| 20 ps maximum step (as it stood) | tt | 6347 | 319 CPU-s | 1.1691 | 0.2952 |
| 20 ps grid on the tails, 100 ps maximum step | tt | 4015 | 249 CPU-s | 1.1826 (13.5 ps later) | 0.2970 |
| 20 ps maximum step (as it stood) | ss_cold | 6343 | 317 s | 1.3955 | 0.2442 |
| 20 ps grid on the tails | ss_cold | 3928 | 296 s | 1.4047 (9.2 ps later) | 0.2439 |
| 20 ps maximum step (as it stood) | ss_hot | 6345 | 355 s | 1.3370 | 0.2568 |
| 20 ps grid on the tails | ss_hot | 3921 | 263 s | 1.3385 (1.5 ps later) | 0.2567 |
| 20 ps maximum step (as it stood) | ff_split | 6372 | 341 s | 1.0615 | 0.3957 |
| 20 ps grid on the tails | ff_split | 4088 | 285 s | 1.0801 (18.6 ps later) | 0.4043 |
| 50 ps grid on the tails, 100 ps maximum step | tt | 2700 | 206 CPU-s | 1.1813 (12.2 ps later) | 0.2947 |
| 50 ps grid on the tails | ff_split | 2756 | 213 CPU-s | 1.0689 (7.4 ps later) | 0.4011 |

The run times without a unit are the wall seconds of each ngspice run in the signoff runs, with one
simulation on a core, and the grid's ran beside a heavier load (a load average of about 9 on 8 threads
against 3 to 5). The grid saved 22 % of the CPU at tt, not half, and it moved the settling time at tt
and ff_split by more than the 10 ps that a setting may move it, so it was not taken. The 20 ps grid
leaves at most 11 ps between points on a tail. A corner every 50 ps leaves at most 26 ps and cuts the
run to about 2700 time points. We ran it by hand at tt and ff_split only, on the grid run's decks with
the grid changed, two runs side by side. It too moved tt by more than 10 ps and was not taken.

The move is the old reading's own error. The figure is the last time point outside the band, and with a
20 ps maximum step the tails' points sit on a 20 ps lattice, so the bench reads up to one step early, and
at each corner all four steps read exactly the same time. The two decks' waveforms agree to 6 µV at the
time points they share on the tails (the band is 784 µV), and interpolating the old deck's own points
across the band edge puts the crossings at 1.180 to 1.182 ns at tt and 1.073 to 1.074 ns at ff_split,
within 5 ps of the 20 ps grid's readings at every corner. The reference run above (reltol = 1e-4, 10 ps
maximum step, on an earlier deck) gave 1.1789 ns at tt.

So the figure now interpolates across the band's edge (measure::settling), and the bench takes the 50 ps
grid. Both decks were then run through signoff at all four corners with the driver of commit 578b85d and
the interpolating figure, against the 20 ps maximum step:

| Corner | 20 ps maximum step | 50 ps grid on the tails | Move |
|---|---|---|---|
| tt | 1.1577 ns, VBN 0.2972 mV | 1.1611 ns, VBN 0.2975 mV | +3.4 ps |
| ss_cold | 1.3642 ns, 0.2457 mV | 1.3639 ns, 0.2450 mV | −0.3 ps |
| ss_hot | 1.3132 ns, 0.2577 mV | 1.3162 ns, 0.2563 mV | +3.0 ps |
| ff_split | 1.0612 ns, 0.4017 mV | 1.0662 ns, 0.4085 mV | +5.0 ps |

No settling time moves by more than 5 ps, so the grid is taken. Its CPU at tt was 206 CPU-s by hand against
319 CPU-s for the 20 ps step, and the CI run's CPU table gives the four runs on a quiet machine. Note that
the interpolated figure reads about 10 ps later than the old one at every corner, because the old one
took the last point outside the band.

## INL and AC benches

| Bench and setting (tt, 4 mA, sliced schematic) | CPU | Largest move |
|---|---|---|
| inl as it stood (Sparse 1.3, no bypass) | 166 s | |
| inl with KLU | 80 s | 6e-9 LSB |
| inl with KLU and bypass | 47 s | 3e-5 LSB (taken) |
| inl with a Gray-code order of the sweep, one switch moving per step | 47 s | 6950 iterations against 6746, not taken |
| psrr as it stood | 20.5 s | |
| psrr with KLU | 14.4 s | none in the printed figures (taken) |
| psrr with KLU and a 10 Gohm shunt on every node | 13.2 s | 0.12 dB, not taken |
| zout as it stood | 13.7 s | |
| zout with KLU | 11.9 s | none in the printed figures (taken) |
| inl with the guesses on VBN and VBC only, tt, 1 mA, extracted core (the run of commit d2e01df, both decks side by side) | 28.5 s against 35.7 s, 4605 iterations against 5099 | 9e-5 LSB (taken) |
| the same at ss_cold, 4 mA | 88.1 s against 81.0 s, 15403 iterations against 15408 | none |
| the same, set of 12 (tt and ss_cold, both ranges, nominal and samples 1 and 2, one run at a time, the old deck on a busier machine) | 523 s against 628 s in all | 0.0039 LSB on a level, 0.0019 LSB on inl_lsb (taken) |
| inl, codes 0 to 47 in half steps, gates halfway at the half codes, tt, 1 mA | 1224 iterations against 1069 | 9e-5 LSB |
| the same at ss_cold, 4 mA | 1929 iterations against 3523 | 2e-4 LSB |
| the whole sweep in half steps, set of 12 | 75282 iterations against 78204, 565 s against 573 s | 4e-5 LSB on inl_lsb, not taken |
| inl, codes 0 to 47 at ss_cold, 4 mA, with a 1 Gohm shunt | 3351 iterations against 3523 | 0.029 LSB, not taken |
| the same with abstol = 1e-11, or with bypass off | 3523 and 3544 iterations | none, not taken |

The INL sweep needed about 27 Newton iterations per code. It now drives the switch gates straight from
the code, because at DC every driver holds SP and SN on its rails, and leaves the drivers and their input
buffers out. At tt in the 4 mA range on the extracted core that cut the sweep from 7046 to 5108
iterations and its analysis from 51.6 s to 34.7 s, and no nominal level moved by more than 0.0004 LSB.
The first mismatch sample took 4645 iterations against 7035, but its levels are not the same: ngspice
hands out the mismatch draws in netlist order, and without the drivers' devices ahead of them the core's
devices draw other values from the same seed. Its INL reads 0.056 LSB against 0.084 LSB, and the worst of
the 20 samples in the CI run below is 0.116 and 0.217 LSB (4 and 1 mA) against 0.090 and 0.168 LSB in the
sign-off run of commit 5dd5108. These are new draws of the same statistics, not a numerical error, and
every one of them stays far inside the 0.8 LSB limit and the 0.5 LSB stretch. A PSRR run spends about 8 s reading and expanding the netlist and 5 s
in its two operating points and AC sweeps.

The INL sweep's first code fell back to gmin stepping, and its 29 starting guesses made every load of
that operating point dear (model-bench-cpu failure note). With the guesses on
VBN and VBC alone the first code converges directly in the 1 mA range. The sweep itself does continue
from code to code: holding every code for two points, so that ngspice's predictor starts each new code
from the last solution, took 5626 iterations for the 512 points against 5099 for 256. At ss_cold in the
4 mA range a code takes about 60 iterations against 18 at tt in the 1 mA range in two of the three draws
(15403 and 14247 iterations against 4400 to 5900 for the other ten runs of the set), and those runs take
about 100 s against 35 s on a busy machine. Stepping the gates in two halves, with every changing gate
halfway at the half code, brings them to 6713 and 7090 iterations but costs 17 to 40 % in every other
run, so over the set it saves under 4 % and was not taken. The INL deck now prints its iteration count.

## Decoder alignment check

The levels and settle decks print align_err_ps, the distance of DIN's mid-supply crossing from tdec
after the CLK pin, and write no record when it exceeds 50 ps. One settle run at tt with the decoder's
clock advance forced 200 ps off showed that such a run fails its row. The deck as it stood before this
change already failed it, because signoff voids a run whose log prints an error, and the present deck
fails it twice over, since its post script then finds no record.

## Model bench

The model bench needs the whole netlist in one session, so it pays for the extracted core in every part:
about 8 s to load, 12 to 22 s for its 51 DC points at about 25 Newton iterations each, 7 to 11 s for four
AC operating points, 48 to 56 s for a transient of eight conversion edges, and 5 to 8 s for the model
runner (tt, both ranges, two samples). At 92 CPU-s a run on average its 32 runs take 49 CPU-minutes, and
the planted fault that reruns them doubles that, against the 13 and 16 CPU-minutes of the plan. The
bench therefore runs outside CI (model-bench-cpu failure note).

### Where a model run spends its time

We reran the deck of one model run of commit d2e01df (tt, 1 mA, sample 1, extracted core) by hand, with
ngspice's `rusage` after every part and under `perf` for the operating points. The machine was busy, so
the seconds read high, and the counts are the better guide.

| Part | Iterations | CPU | Where it goes |
|---|---|---|---|
| loading | | 11.7 s | expanding the kit's subcircuits and parameters (345074 deck lines, 10258 equations) |
| DC, 51 points | 1648 | 23.0 s | about 30 iterations a point, 75 % of it in device loads |
| AC, four operating points | 267 | 15.7 s | 80 % in ngspice's nodeset code, then one gmin stepping |
| transient, 40.9 ns | 2925 | 43.2 s | 648 points accepted and 131 rejected, 76 % in device loads |
| model runner | | 8 s | the tone run (4.1 s), the record run (1.2 s) and the figure script (2.4 s) |

A transient time point takes 3.8 iterations at about 12 ms, because every one of the core's 1288 devices
and the drivers' 570 is loaded at every iteration with bypass off. Per 5 ns cycle the run takes about 77
points: about 18 on the CLK rise, where every driver's clock buffer and latch moves, 10 to 14 on the DIN
ramps, 6 to 8 in the quiet stretch before CLK falls, and 35 on the falling edge and its wave. The 200 ps
maximum step limits only the quiet stretches, and the rejected points are all truncation-error rejections
(itl4 = 30 left the counts exactly as they were).

### Settings compared on the model bench

Each row was measured against the slower setting on the same runs. "Set of 8" is `signoff sim
benches/model/gyra_model.toml model --corner tt,ss_cold --at rng=0,1 --samples 2 -j 2` on the extracted
core with the bias and drivers from their schematics. CPU is the sum over the set's 8 runs, which
shared the machine with other simulations, so it moves with the load as well. The transient, whose work
these settings hardly change, is the yardstick.

| Setting | Runs | DC / AC / transient / whole ngspice CPU | Largest move |
|---|---|---|---|
| deck as it stood (commit d2e01df) | set of 8 | 234 / 164 / 489 / 984 s | reference |
| guesses on VBN and VBC only (taken) | set of 8 | 127 / 70 / 388 / 661 s | sfdr_db 0, model_err_lsb 0.0001 LSB, probe_pair_charge_fc 0.057 fC, unary_pair_charge_fc 0.0006 fC |
| guesses on the bias's ten nodes, the cells' tails left out | set of 8 | 151 / 100 / 389 / 718 s | sfdr_db 0, model_err_lsb 0.0001 LSB, probe_pair_charge_fc 0.061 fC against the row above, not taken |
| guesses on VBN and VBC, switch gates held at their rails during the sweep | set of 8 | 245 / 72 / 415 / 823 s | sfdr_db 0.01 dB, model_err_lsb 0.0001 LSB, no charge. At ss_cold in the 4 mA range the sweep took 7201 and 7805 iterations (72.5 and 87.8 s against 8.6 and 18.5 s), not taken |
| 400 ps maximum step in the transient | tt, 1 mA, sample 1 | 2800 iterations against 2925 | sfdr_db 0.16 dB, probe_pair_charge_fc 0.032 fC, not taken |
| 1 ns maximum step in the transient | tt, 1 mA, sample 1 | 2786 iterations against 2925 | sfdr_db 0.22 dB, probe_pair_charge_fc 0.043 fC, not taken |
| itl4 = 30 in the transient | tt, 1 mA, sample 1 | 2925 iterations, the same | none, not taken |
| kit buffers from a two-cell copy of the cell library | tt, 1 mA, sample 1 | 12.5 s of loading against 12.0 s with the whole library | none, not taken |

The starting guesses and the holds are explained in the model-bench-cpu failure note. Each nodeset costs
a pass over every equation on every load of an operating point's first phase. The 19 guesses on the
cells' tails sent operating points to gmin stepping, and the eight on the bias's inner nodes moved that
trouble from some draws to others without a net gain. A latch that flips between two DC
points costs about eight iterations, but holding the gates instead made the sweep at ss_cold in the 4 mA
range four to five times slower. A longer maximum step saves under 5 % of the transient and moves the
tone by up to 0.22 dB on one run, so we kept 200 ps. Against the transient as the yardstick of the
machine's load (0.79 between the first two sets), the guesses took the DC part to about 0.69 and the AC
part to about 0.54 of what they were, which puts a quiet run at about 78 CPU-s against 92.

More than half of a run is now the transient, and its time points are set by the truncation error that
the switching charge needs (chgtol, trap and device bypass were refused earlier on that ground). About
40 % of them fall on the CLK rise and the DIN ramps, where only the drivers move. Some draws also need
gmin stepping in every AC operating point (sample 2 in the 1 mA range, at tt and ss_cold), which costs
about 170 iterations each. The model runner's tone run steps the model at 2 ps over 1024 samples and
writes 8 MB of text, which is most of its time.

### Transient time points and the runner's output

On the run of tt, 1 mA, sample 1 the transient's accepted points fall as follows in each 5 ns cycle,
counted from the start of the CLK pin's rise: about 22 in the first 0.7 ns (the pin's edge, the clock
buffers and the latches), about 15 on the DIN ramps at 0.75 ns (tdec = 0.7 ns), one every 200 ps in the
quiet stretches, and about 35 from the falling edge to 1.1 ns after it. Each corner of a PWL or pulse
source is a breakpoint, after which ngspice restarts at a tenth of its step and at first order.

We reran the transient of that run by hand from its own deck, with the DC and AC parts left out and the
run's own DC and AC tables reused for the analysis and the model. The deck as it stood gave exactly the
bench's 2925 iterations, 648 accepted and 131 rejected points. Pairs of rows ran side by side on a busy
machine, so the iterations are the better guide to the work. "Smooth ramps" are DIN edges written as
100 ps ramps of 3x² − 2x³ in time inside each DIN's B source, which set no breakpoints.

| Transient setting, tt, 1 mA, sample 1 | Iterations | Accepted / rejected | CPU | Largest move |
|---|---|---|---|---|
| deck as it stood | 2925 | 648 / 131 | 66.1 s | reference |
| DIN ramps 0.25 ns after the CLK pin crosses mid-supply, PWL | 2645 | 620 / 98 | 60.5 s | none to the printed digit, but races the latches at ss_cold |
| the same with smooth ramps | 2561 | 557 / 119 | 58.4 s | none to the printed digit, but races the latches at ss_cold |
| the same, the CLK pin as smooth ramps as well | 2613 | 419 / 151 | 58.0 s | sfdr_db 0.59 dB, probe_pair_charge_fc 0.22 fC, delay_u_ps 6.2 ps |
| DIN at 0.25 ns, smooth ramps, trtol = 10 | 2486 | 516 / 117 | 59.1 s | sfdr_db 1.62 dB, probe_pair_charge_fc 0.39 fC |
| DIN at 0.25 ns, smooth ramps, reltol = 2e-3 in the transient | 2070 | 467 / 71 | 46.9 s | sfdr_db 1.27 dB, delay_u_ps 9.6 ps, unary_cell_charge_worst_fc 0.44 fC |

DIN at 0.25 ns after the pin moved nothing at tt, but at ss_cold it races the latches. In the set of
12 (`signoff sim signoff/gyra.toml model --corner tt,ss_cold --at rng=0,1 --samples 2 -j 2`, the eight
runs and the four without mismatch) every ss_cold run stopped with "the output current never crosses
the middle of its step": at the third edge and at both skew edges the output followed DIN about 1.5 ns
before CLK fell. The smooth ramps alone, with DIN tdec after CLK as before, saved little and moved the
tone, in the six runs of the same set that finished before we stopped it:

| Run | Iterations, deck as it stood | Smooth ramps at tdec | sfdr_db, as it stood | Smooth ramps at tdec |
|---|---|---|---|---|
| tt, 1 mA, sample 1 | 2925 | 2860 | 56.06 | 56.13 |
| tt, 1 mA, sample 2 | 2993 | 2931 | 61.45 | 61.59 |
| tt, 4 mA, sample 1 | 2921 | 2859 | 58.56 | 58.78 |
| ss_cold, 1 mA, sample 1 | 2955 | 2768 | 51.28 | 50.56 |

At tt the charges stayed within 0.0002 fC, but at ss_cold unary_pair_charge_fc moved by 0.10 fC and
unary_cell_charge_fc by 0.05 fC, and sfdr_db moved by up to 0.72 dB against the 0.3 dB allowed. No transient setting was
taken. The tone evidently reads the time grid around the falling edge at this level, so any setting
that moves the points there has to pass the whole set.

The model runner wrote five columns every 50 ps (8 MB for the tone run) and the figure script parsed
them in a Python loop. The runner now asks the testbench for time, vdiff and clk alone (4 MB), and the
script reads them with numpy, which gives the same doubles. On the tables of the set as it stood, at tt
and at ss_cold in the 1 mA range (sample 1), every printed figure of the runner came out the same, and
the runner took 7.1 and 7.5 CPU-s against 9.2 and 9.2 s in the set. Over the whole set of 12, rerun
with the new runner, every figure and every transient count came out the same, and the runner took
67 CPU-s against 86 (5.6 s a run against 7.2).
