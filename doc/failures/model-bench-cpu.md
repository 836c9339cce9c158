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
by `make model_rows` and `make model_fault`, outside CI, and the rows stand on the pending list. The DC
restart is the next thing to fix, because the INL bench has the same cost per point.
