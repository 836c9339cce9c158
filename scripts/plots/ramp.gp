# Ramp plot of a levels run: differential output against time, and each level's error against the
# endpoint line. Call with gnuplot -e "run='FOLDER'; out='FILE.png'" scripts/plots/ramp.gp
set terminal pngcairo size 900,620 font ",10" noenhanced
set output out
set multiplot layout 2,1
set grid
set xlabel "time (ns)"
set ylabel "V(IOUTN) - V(IOUTP) (mV)"
set key off
plot run."/levels.dat" every ::1 using ($1*1e9):($2*1e3) with lines lw 1
set xlabel "sample (conversion edge)"
set ylabel "error against endpoint line (LSB)"
set yrange [-1:1]
plot run."/levels_errors.dat" every ::1 using 0:3 with points pt 7 ps 0.4
unset multiplot
