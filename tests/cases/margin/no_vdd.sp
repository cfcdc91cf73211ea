* no_vdd  bench with a fixed supply

vsupply  vdd   0     dc 1.2
vinput   inp   0     dc 0.6
ibias    vdd   bias  dc 2u
xdut     vdd 0 inp out bias twin

.control
set num_threads=1
op
.endc

.end
