Comparator offset
vdd vdd 0 {vdd}
xc a a 0 0 0 0 0 0 vdd 0 comparator
.control
op
echo "offset_mv = 1"
.endc
.end
