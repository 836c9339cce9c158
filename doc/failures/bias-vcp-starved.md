# gyra_bias: weak VCP diode put the PMOS cascodes in triode

A first VCP diode of W=2 L=4 (later W=1 L=8) at 12.5 uA held VCP below 0.2 V, so the input cascode MPDC ran in triode and the output cascode did not copy its drain voltage, and IREP came out 1.5 % high at 4 mA and 6.5 % high at 1 mA. The diode is now W=4 L=2, which sets VCP near 0.85 V at tt and leaves MPD and MPO about 0.35 V of source-drain voltage. To see it, enter the VCP diode (MCP) with W=2 L=4 in the bias schematic and run the bias_dc bench at tt in both ranges.
