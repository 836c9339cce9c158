# Impedance of a unary cell into IOUTP from a cell_ac run: on, off and switched.
# Call with gnuplot -e "run='FOLDER'; out='FILE.png'" scripts/plots/cell_zones.gp
set terminal pngcairo size 800,480 font ",10" noenhanced
set output out
set logscale xy
set grid
set format x "%.0e"
set format y "%.0e"
set xlabel "frequency (Hz)"
set ylabel "impedance (ohm)"
set key top right
plot run."/cell_ac_z.dat" every ::1 using 1:2 with lines lw 2 title "on", \
     run."/cell_ac_z.dat" every ::1 using 1:4 with lines lw 2 title "switched, 1/|Y_on - Y_off|", \
     run."/cell_ac_z.dat" every ::1 using 1:3 with lines lw 1 dt 2 title "off"
