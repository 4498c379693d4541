# ==============================================================================
# plot_regulation.gp  --  Output and ripple in regulation
# ==============================================================================
# Usage: gnuplot -e "folder='build/signoff/milbo/spec/sequence'; run='CI run of C'" scripts/plot_regulation.gp
# Writes doc/regulation.png from the sequence tables of one sign-off run.

if (!exists("folder")) folder = "build/signoff/milbo/spec/sequence"
if (!exists("run"))    run    = "sign-off run"

corners = "tt ss_cold ff_cold ff_hot"
table(corner) = sprintf("%s/%s/sequence.dat", folder, corner)

set terminal pngcairo size 800,420 font ",10" noenhanced
set output "doc/regulation.png"

# The whole window, and a 0.5 us detail beside it
set multiplot layout 1,2 title sprintf("VOUT in regulation, 4.5 to 6.5 us and a detail (%s)", run)
set grid
set key bottom right
set ylabel "VOUT (V)"
set xlabel "time (us)"
set yrange [1.96:2.02]
set xrange [4.5:6.5]
plot for [corner in corners] table(corner) using ($1*1e6):2 every 4::1 with lines title corner

set xrange [5.0:5.5]
unset ylabel
plot for [corner in corners] table(corner) using ($1*1e6):2 every ::1 with lines title corner
unset multiplot
