# model bench: a run takes 70 to 100 CPU-s against 25

The model bench takes every parameter of the real-number model from one ngspice session on the whole
netlist, as its rows require, so every part of it carries the full extracted core, the 19 drivers and the
bias. The CPU-time plan gave it 25 CPU-s a run, because the rows sfdr, sfdr_stretch and model_error run
it 32 times (4 corners, 4 samples, 2 ranges) and its planted fault would run it 32 times more. Measured at
tt with `signoff sim benches/model/gyra_model.toml model --corner tt --at rng=0,1 --samples 2`:

| Attempt | DC, 51 points | AC | Transient | Load and model | Whole run |
|---|---|---|---|---|---|
| first cut: 12 edges, six AC points | 15 to 25 s | 13 to 19 s | 67 to 85 s | 12 to 17 s | 110 to 144 s |
| 8 edges, four AC points (B1 and B2 as plain steps at B4's delay) | 12 to 22 s | 7 to 11 s | 48 to 56 s | 14 to 16 s | 88 to 103 s |
| the same with chgtol = 1e-12, or trap in place of gear | | | 24 to 31 s | | about 60 to 70 s, not taken |

The DC sweep still takes about 25 Newton iterations a point, as if each point started afresh, and a
transient time point costs about 80 ms on this netlist with device bypass off, which the switching
charge needs (bypass moved it by 1.8 fC). chgtol = 1e-12 cut the transient to 24 s but moved the 1 mA
tone by 2.2 dB against a run at reltol = 1e-4, and trap rang by 0.3 µA in the wave tails, so neither was
taken. Even at its floor (load, DC, AC and the model runner alone take about 33 s) the bench does not fit
25 s, and its 32 runs would add about 50 CPU-minutes to a CI run that already takes about 85 minutes on
2 cores. The model bench and its fault are therefore configured in benches/model/gyra_model.toml and run
by `make model_rows` and `make model_fault`, outside CI, and the rows stand on the pending list.

## The DC and operating-point cost

The DC sweep did continue from point to point. Doubling every point, so that ngspice's device predictor
starts each new code from the last solution instead of extrapolating, left the INL sweep's count where it
was (5626 iterations for 512 points against 5099 for 256). Two other causes made up the cost.

The 29 starting guesses of benches/include/nodeset.inc were the larger one. While an operating point is in
its first phase, ngspice clears each guessed node's matrix row on every load by looking up every one of
the netlist's 10258 equations, so a load cost about 65 ms instead of 12 ms, and a profile of the model
deck put 80 % of each operating point's time there. With all 29 guesses, and with none, the first code
of the INL sweep at tt in the 1 mA range spent its 100 direct iterations and fell back to gmin stepping
(266 iterations, 9.2 s on a busy machine). With the guesses on VBN and VBC alone it converges directly in
34 iterations and 0.4 s. Keeping the eight guesses on the bias's inner nodes as well (the 19 on the
cells' tails left out) let some draws of the model bench converge directly where they had needed gmin
stepping, and sent others the other way, so the set of eight model runs took 718 CPU-s against 661 and
we kept the two.

The drivers' latches were the other one. A latch that flips between two points costs the sweep about
eight iterations, so the model bench's sweep took 30 a point against the INL sweep's 18. We tried holding
DIN low during the sweep and each switch gate at its selected rail through 1 mohm, with the holds opened
and DIN handed back to the selector before the AC runs. At tt in the 1 mA range (sample 1) that took the
sweep from 1561 to 1132 iterations, with the cell currents within 1.1e-10 A (3e-5 LSB) and every AC
admittance within 1e-8. At ss_cold in the 4 mA range, though, the sweep then took 7201 and 7805
iterations (72.5 and 87.8 s against 8.6 and 18.5 s), so the holds were not taken. The INL sweep, whose
gates step from rail to rail in the same way, has the same trouble there: at ss_cold in the 4 mA range it
takes about 60 iterations a code in two of the three draws we ran, against 18 at tt in the 1 mA range
(CPU note).

| Model run of commit d2e01df, tt, 1 mA, sample 1 | DC iterations | AC iterations | Transient iterations |
|---|---|---|---|
| 29 guesses | 1648 | 267 (gmin stepping once) | 2925, 648 points accepted, 131 rejected |
| guesses on VBN and VBC (taken) | 1561 | 310 (gmin stepping once) | |
| the same, switch gates held during the sweep | 1132 | 200 | |

## The transient's time points

About 40 % of the transient's points fell on the CLK rise and the DIN ramps, where only the drivers
move. Moving DIN to 0.25 ns after the CLK pin, so that its points fall among the CLK rise's, took the
transient at tt in the 1 mA range from 2925 to 2645 iterations with no figure moved, and smooth DIN
ramps without breakpoints took it to 2561. At ss_cold, though, DIN that early races the latches: the
output followed DIN about 1.5 ns before CLK fell at three of the eight edges, and every ss_cold run of
the set stopped. With DIN tdec after CLK as before, the smooth ramps saved only about 2 % of the
iterations and moved sfdr_db by up to 0.72 dB at ss_cold. A clock with smooth edges, trtol = 10 and
reltol = 2e-3 in the transient each moved sfdr_db by 0.6 to 1.6 dB on the tt run. None was taken (CPU
note).

The model runner wrote five columns every 50 ps (8 MB for the tone), and the figure script parsed them
in a Python loop. It now writes only time, vdiff and clk, and the script reads them with numpy, which
gives the same figures in about 2 CPU-s less a run.

## What is left

With the two guesses a run takes about 78 CPU-s on a quiet machine (estimated in the CPU note), against 92 before and the 45 CPU-s that CI needs. The transient is now more than half of a run,
and its time points are set by the truncation error that the switching charge needs (CPU note). The
bench therefore still runs outside CI. Its rows join CI once a run fits about 45 CPU-s.
