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
* it within a 0.3 ns low phase of the clock. The slave is written from two
* master nodes through two buffers, so that no single master node feeds
* both slave write points.
*
* Q comes from a C-element of the slave's B and Q, which the write gates
* drive, and an inverter from its inner node qn. qn changes only when B
* and Q agree, so a strike that leaves one of them contested does not
* reach Q (DR-25), and the load never sits on a storage node. With Q taken
* from A, ixw_dff_fb's slower clock-to-Q was 1.81 times this cell's (run
* C5), because A there sees B and Q only through single pass devices. The
* C-element and the inverter are the unit size. A C-element of Wn 0.60 um
* and Wp 1.40 um made Q 23 to 34 ps slower at the typical corner, an
* inverter of that size 19 to 23 ps, and a C-element folded to twice the
* unit gained 2 to 11 ps for four more sites (extracted probes, run P10).
*
* qn has no keeper. A keeper of long devices would take ixw_dff_fb past
* the 80 sites between taps, and it would hold a level that a large strike
* had left on qn, where the stack restores it (bench strike_dice). While B
* and Q are apart, qn holds by leakage (bench cstage_hold, DR-26).
*
* The clock inverters are two unit fingers each. With one finger, the
* gates and wiring that the feedback devices add to clkn and clkp made
* ixw_dff_fb's slower edge 1.11 times this cell's at typ_3p30V_25C and
* 1.13 at slow_3p00V_125C; with two it is 1.08 and 1.09, and this cell's
* own clock-to-Q is 13 % shorter, for twice the capacitance on CLK
* (extracted probes, run P4). A third finger on clkp moved the ratio by
* under 0.5 % and slowed Q rising.
* ---------------------------------------------------------------------------
.subckt ixw_dff_dice D CLK Q VDD VSS

* clock inverters, two unit fingers each
XMclk1an clkn CLK  VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMclk1ap clkn CLK  VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
XMclk1bn clkn CLK  VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMclk1bp clkn CLK  VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
XMclk2an clkp clkn VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMclk2ap clkp clkn VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
XMclk2bn clkp clkn VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMclk2bp clkp clkn VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1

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

* output C-element of the slave's B and Q, and the output inverter
XMcqn   qn   sQ   qcn VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMcbn   qcn  sB   VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMcqp   qn   sQ   qcp VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
XMcbp   qcp  sB   VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
XMon    Q    qn   VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMop    Q    qn   VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
.ends ixw_dff_dice
