* twin_op  quiescent point of the twin test cell

vsupply  vdd   0     {vdd}
vinput   inp   0     dc 0.6
ibias    vdd   bias  dc 2u
xdut     vdd 0 inp out bias twin

.control
set num_threads=1
op
.endc

.end
