# Cells: binary dummy fingers coupled a unary cell's gate charge into the outputs

The first cut's binary cells kept the unary cell's 16 switch fingers per side and wired those beyond
their weight as shorted dummies, drain and source on IOUTP under SP and on IOUTN under SN. Every dummy
finger then coupled about 0.9 fC into the output on its own side when its gate moved, so a binary cell
injected charge in proportion to its dummy count instead of its weight, and the major carry 127 to 128
moved about 44 fC for a step of one LSB. That is 2.25 LSB periods in the 1 mA range and 0.57 in the 4 mA
range (glitch bench, tt, schematic, the cells of commit d90c133), and it put the 96 MHz tone at 47.5 dBc
in the 1 mA range (tone bench, tt, schematic, the same cells). The redrawn cells have the cascode of
each dummy slice off and half of the dummy slices with their drains crossed, so the dummies' charges
cancel in pairs. The major carry now leaves at most 0.03 LSB periods in either range (glitch bench, tt,
schematic, commit fe10f82), and the tone reads 59.99 dBc at 1 mA and 60.13 dBc at 4 mA against the
record's ideal 60.08 dBc (tone bench, tt, schematic). Every dummy slice straight in the redrawn cells
brings half of the error back (1.17 LSB periods at 1 mA), because only the dummy's drain overlap then
reaches the output.
