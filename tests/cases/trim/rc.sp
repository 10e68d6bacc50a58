RC step for the ngspice pipe of the trim bench
vtap tap_source 0 pwl 0 0 1 0
rtap tap_source tap 1k
ctap tap 0 1p
.end
