# ------------------------------------------------------------------------------
# pulse.gp: output pulse plot from ngspice wrdata
# ------------------------------------------------------------------------------
set terminal pngcairo size 800,480 font "DejaVu Sans,11"
set output png
set xlabel "time (ns)"
set ylabel "out (V)"
set grid
set key off
set title "Ilmara output pulse, code 8, 0.25 V step, tt (every block extracted)"
plot wave using ($1 * 1e9):2 with lines linewidth 2
