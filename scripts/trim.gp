# ------------------------------------------------------------------------------
# trim.gp: output pulses of all 16 trim codes from the trim bench
# ------------------------------------------------------------------------------
set terminal pngcairo size 800,480 font "DejaVu Sans,11"
set output png
set xlabel "time (ns)"
set ylabel "out (V)"
set grid
set key off
set palette defined (0 "blue", 1 "red")
set cbrange [0:15]
set cblabel "trim code"
set title "Ilmara output pulse at every trim code, 0.25 V step, tt (every block extracted)"
plot for [code=0:15] sprintf("%s/code%d.txt", folder, code) using ($1 * 1e9):2 with lines linewidth 1.5 linecolor palette frac (code / 15.0)
