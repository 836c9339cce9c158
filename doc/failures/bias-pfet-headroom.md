# gyra_bias: plain pfet mirror left no headroom

With pfet_01v8 devices in the PMOS mirror, the diode needed about 1.25 V of source-gate voltage at 31 uA per finger (|VT| near 1.0 V at tt), so VBP sat at 0.55 V with VDDA at 1.8 V and the NMOS legs and the IREP cascode had no room left at 1.62 V. The mirror, its cascodes, the VCP diode and the replica leg were moved to pfet_01v8_lvt, which puts VBP near 1.04 V at tt. To see it, enter MPB, MPD, MPDC, MPO, MPOC and MPV as pfet_01v8 in the bias schematic and run the bias_dc bench at tt in the 4 mA range, and then with VDDA at 1.62 V.
