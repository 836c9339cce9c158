# levels and settle benches: the decoder's clock copy did not move DIN by as much as it moved

The first levels runs stopped on their own alignment check, with a falling DIN 31 ps late at tt, and at
ss_hot a rising DIN 51 ps early after two calibration runs. Shifting the decoder's clock copy by a time moved
DIN by up to 1.2 times that time. The copy had 100 ps edges, and an XSPICE bridge sees the threshold crossing
only at a simulator time point, so the instant it reported depended on where the 100 ps time steps fell. The
copy now has 1 ps edges placed so that its mid-point matches the pin clock's source, DIN then follows the copy
one for one, and after two calibration runs both edges sit within 31 ps of tdec at tt, ss_cold, ss_hot and
ff_split (30 ns scratch runs of the levels deck).
