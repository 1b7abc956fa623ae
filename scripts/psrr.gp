# ------------------------------------------------------------------------------
# psrr.gp: gain from vdd to out at the five corners
# ------------------------------------------------------------------------------
set terminal pngcairo size 800,480 font "DejaVu Sans,11"
set output png
set termoption noenhanced
set xlabel "frequency (Hz)"
set ylabel "out / vdd (dB)"
set logscale x
set grid
set key bottom left
set title "Ilmara supply gain from vdd to out, enabled, code 8"
corners = "tt ss_cold ss_hot ff_cold ff_hot"
plot for [corner in corners] sprintf("%s/%s/psrr.txt", folder, corner) using 1:2 with lines linewidth 2 title corner
