* no_op  twin bench without an operating point

vsupply  vdd   0     {vdd}
vinput   inp   0     dc 0.6
ibias    vdd   bias  dc 2u
xdut     vdd 0 inp out bias twin

.control
set num_threads=1
tran 1n 10n
.endc

.end
