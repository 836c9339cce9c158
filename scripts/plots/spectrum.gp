# Spectrum of the model's 95.1 MHz tone over the first Nyquist zone.
# Call with gnuplot -e "data='FILE.dat'; out='FILE.png'; label='TEXT'" scripts/plots/spectrum.gp
set terminal pngcairo size 800,420 font ",10" noenhanced
set output out
set grid
set xrange [0:100]
set yrange [-110:5]
set xlabel "frequency (MHz)"
set ylabel "level (dBc)"
set key off
set title label
plot data every ::1 using 1:(-110):(0):($2 + 110) with vectors nohead lw 1
