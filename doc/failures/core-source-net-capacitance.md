# gyra_core: source nets far over their capacitance budget in the first drawing

The first drawing put the unit gates horizontal, so the 7 um width ran along the rows and the array was
158 um wide. Each unit drain carried a full-length contact row under a met1 strip, the blocks of four
units were joined by met2, the source-group bars ran on met3 across the array and the trunks on met4.
Extracted with `signoff extract signoff/gyra_core.toml gyra_core`, the unary CS nets came out at 98 to
113 fF against a budget of 60 fF. Trial extractions with parts of the script left out showed where it went:
about 8 fF per block of four drains (1.7 fF for each drain with its met1 strip), about 22 fF for each
127 um met3 bar, and the rest in the trunk and the cell. The same drawing gave IOUTP 374 fF and IOUTN
312 fF, because every cell's CS line ran 0.4 um beside its IOUTP line.

The units now stand with their gates vertical, which makes the array 97 um wide and the bars 83 um long.
Each drain is contacted over 0.5 um at its middle and joined to its neighbour in the block column by a
met2 riser. The output lines sit on the cell boundaries and alternate between IOUTP and IOUTN, so the CS
lines of ten cells run beside an IOUTP line and those of the other nine beside an IOUTN line. The unary CS
nets are now 61.4 to 72.3 fF, within 10 % of their mean of 66.5 fF but still above 60 fF, and IOUTP and
IOUTN are 231.5 and 228.6 fF. The note on the drawn core gives the remaining budget items.
