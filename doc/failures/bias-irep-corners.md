# gyra_bias: IREP moved by 0.8 % over the corners

The bias_dc bench put IREP at +0.08 % at tt, −0.36 % at ss_hot, −0.59 % at ss_cold and +0.19 % at ff_split
in the 4 mA range, and at +0.37 % at ff_split in the 1 mA range. Three things added up. The PMOS mirror was
drawn for 2.5 where 640/255 = 2.5098 is needed, and the 0.4 % gap was trimmed out at tt with MPO's width,
so it came back wherever the systematic errors changed. MPD and MPO sat at about 0.25 V of source-drain
voltage, just below their V_DSAT, so the 0.23 V difference between the drains of their cascodes (VBP on
the input side, VBN on the output) moved the ratio by up to 0.3 %. And the fixed VCP that biased the
cascodes left MPDC in triode at ff_split in the 1 mA range, where MPD's V_SG is lowest. The range switch
MSW also dropped 0.14 V, which lowered the drain of the range leg's self-cascode against the reference.

The mirror is now 256/255 by width (less 0.2 %, see below), and the cascodes get their own bias VCM from a
diode whose current follows the range (one NMOS finger always, two more through a range switch), which
keeps MPD, MPO and MPDC saturated in both ranges at every corner. MPDC and MPOC are three times wider for a
lower V_DSAT, the self-cascodes' upper devices are 4 um long, MSW is 32 um wide, and MPV is 34 um wide so
that VBC stays where it was. The errors left are systematic and of opposite sign in the two ranges, so
MPO's width is 0.2 % below the exact ratio to centre them. The bias_dc bench now gives between −0.28 %
(ss_cold, 4 mA) and +0.29 % (ff_split, 1 mA), and −0.20 % at ss_hot in the 4 mA range.
