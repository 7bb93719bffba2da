* ixw_dff_dice -- rising-edge D flip-flop with DICE master and slave
* ---------------------------------------------------------------------------
* Each latch is an inverter DICE of nodes A, B, C and Q, in which A and C
* hold the complement of B and Q. Data is written into B and Q through
* transmission gates, which must overpower the DICE devices of those nodes
* at the slow corner. The TGs and their drivers are therefore the unit size
* (Wn 0.94 um, Wp 2.26 um) and the DICE devices small (Wn 0.30 um,
* Wp 0.50 um). A 1 written into B and Q must pull against an NMOS of the
* DICE through the weaker hv PMOS of the TG: with DICE NMOS of 0.60 um the
* master failed to take a 1 at slow_3p00V_125C, and with 0.30 um it takes
* it within a 0.3 ns low phase of the clock. The slave is written from two master nodes through two
* buffers, so that no single master node feeds both slave write points.
* The output inverter is the unit size, whose rise and fall transitions
* are equal at typ_3p30V_25C as in ixw_clkdrv_x4 (Liberty, 0.25 ns clock
* edge into 0.05 pF: 246.1 and 256.5 ps). Clock-to-Q still differs by edge
* (687 and 769 ps), because the slave takes a 1 through the weaker PMOS of
* its write gates. Clock inverters are inside the cell, so that CLK is one
* small gate. The minimum clock pulse at slow_3p00V_125C is 0.41 ns high
* and 0.79 ns low with a 50 ps clock edge (Liberty min_pulse_width).
* ---------------------------------------------------------------------------
.subckt ixw_dff_dice D CLK Q VDD VSS

* clock inverters
XMclk1n clkn CLK  VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMclk1p clkn CLK  VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
XMclk2n clkp clkn VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMclk2p clkp clkn VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1

* data inverter
XMdatn  dn   D    VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMdatp  dn   D    VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1

* master write gates, open while CLK is low
XMmwbn  mB   clkn dn  VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMmwbp  mB   clkp dn  VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
XMmwqn  mQ   clkn dn  VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMmwqp  mQ   clkp dn  VDD sg13_hv_pmos w=2.26u l=0.40u ng=1

* master DICE
XMman   mA   mQ   VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMmap   mA   mB   VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMmbn   mB   mC   VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMmbp   mB   mA   VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMmcn   mC   mB   VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMmcp   mC   mQ   VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMmqn   mQ   mA   VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMmqp   mQ   mC   VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1

* master to slave buffers, one from each master write node
XMxbn   wB   mB   VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMxbp   wB   mB   VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
XMxqn   wQ   mQ   VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMxqp   wQ   mQ   VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1

* slave write gates, open while CLK is high
XMswbn  sB   clkp wB  VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMswbp  sB   clkn wB  VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
XMswqn  sQ   clkp wQ  VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMswqp  sQ   clkn wQ  VDD sg13_hv_pmos w=2.26u l=0.40u ng=1

* slave DICE
XMsan   sA   sQ   VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMsap   sA   sB   VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMsbn   sB   sC   VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMsbp   sB   sA   VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMscn   sC   sB   VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMscp   sC   sQ   VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMsqn   sQ   sA   VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMsqp   sQ   sC   VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1

* output buffer
XMoutn  Q    sA   VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMoutp  Q    sA   VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
.ends ixw_dff_dice
