# ------------------------------------------------------------------------------
# psrr.gp: supply gain to out and out - vref, five corners
# ------------------------------------------------------------------------------
set terminal pngcairo size 800,480 font "DejaVu Sans,11"
set output png
set termoption noenhanced
set xlabel "frequency (Hz)"
set ylabel "gain from vdd (dB)"
set logscale x
set grid
set key left center
set title "Ilmara supply gain from vdd, enabled, code 8 (solid: out, dashed: out - vref)"
corners = "tt ss_cold ss_hot ff_cold ff_hot"
file(corner) = sprintf("%s/%s/psrr.txt", folder, corner)
plot for [k = 1:words(corners)] file(word(corners, k)) using 1:2 with lines linewidth 2 \
         linecolor k title word(corners, k), \
     for [k = 1:words(corners)] file(word(corners, k)) using 3:4 with lines linewidth 2 \
         dashtype 2 linecolor k notitle
