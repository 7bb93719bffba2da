* ixw_case_flop, resistors and capacitors in place of a flop's devices
.subckt ixw_case_flop D CLK Q VDD VSS
rd D VSS 1meg
rclk CLK VSS 1meg
rq Q VSS 10k
rqn qn VDD 20k
cqn qn VSS 20f
rsa sa VDD 10k
rsb sb VSS 10k
rsc sc VDD 10k
rsq sq VSS 10k
rma ma VSS 10k
.ends ixw_case_flop
