* steps  Follower of the amplifier card through a transient of fixed points

vsupply  vdd    0      dc 1.2
vinput   inp    0      dc 0.6 pulse(0.6 0.7 1u 10n 10n 2u 4u)
iref     vdd    ibias  dc 2u
xamp     vdd 0 inp out out ibias ota
cload    out    0      5p

.control
set num_threads=1
tran 10n 5u 0 10n
let points = length(time)
echo "points = $&points"
.endc
.end
