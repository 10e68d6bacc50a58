* stress generator test deck
.include blocks.spice
V1 top 0 5
XDUT in out top 0 pair
Xlogic in out top 0 lakhv_ctrl
.tran 1n 10n
.control
run
X9 not an instance here
.endc
.end
