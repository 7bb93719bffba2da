* ixw_dff_fb -- rising-edge D flip-flop, DICE latches with feedback transistors
* ---------------------------------------------------------------------------
* The write path, clocking, DICE and output stage are those of ixw_dff_dice,
* with the same sizes and reasons. In each latch, A and C see B and Q only
* through the four feedback devices of "Study of Single-Event Effects on
* Digital Systems", Section 3.3: P12 passes B to BL (gate of A's PMOS), N23
* passes B to BR (gate of C's NMOS), P34 passes Q to QL (gate of C's PMOS)
* and N41 passes Q to QR (gate of A's NMOS). They conduct while their latch
* is transparent and are off while it holds, when BL, BR, QL and QR float.
* They take their data from B and Q as in the thesis. Fed from ahead of
* the write gates they would hold the whole supply whenever D differs from
* the stored bit, and the held bit then follows D (DR-15).
*
* The feedback devices are the smallest that take a contact (Wn 0.30 um,
* Wp 0.50 um). A node behind one pass device approaches its level after a
* write only slowly, near the device's threshold, and that approach sets
* the minimum clock pulse of this cell. Twice and three times as wide they
* shortened the typical clock-high pulse judged on the nodes by 7 and 10 %
* (extracted probes, run P4), since their own channel charge and the
* clock feedthrough onto the floating nodes grow with them, while they
* load B, Q and the clock nets more.
*
* Q comes from a C-element of the slave's B and Q. A gate-node pair strike
* ([BL, A], [QR, A], [QL, C] or [BR, C]) leaves A or C floating at the
* wrong level, which contests exactly one of B and Q, and the C-element
* keeps Q while they disagree (DR-25). Node A of each latch carries only
* its own drains and the gates of B's PMOS and Q's NMOS. A lighter A is
* easier to move, and A is half of the thesis's sensitive pair [BL, A], so
* the critical-charge study strikes that pair in both stored states
* ("ixel-weave design review", case 3.1).
* ---------------------------------------------------------------------------
.subckt ixw_dff_fb D CLK Q VDD VSS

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
XMman   mA   mQR  VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMmap   mA   mBL  VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMmbn   mB   mC   VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMmbp   mB   mA   VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMmcn   mC   mBR  VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMmcp   mC   mQL  VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMmqn   mQ   mA   VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMmqp   mQ   mC   VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1

* master feedback, conducting while CLK is low
XMm12   mBL  clkp mB  VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMm23   mBR  clkn mB  VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMm34   mQL  clkp mQ  VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMm41   mQR  clkn mQ  VSS sg13_hv_nmos w=0.30u l=0.45u ng=1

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
XMsan   sA   sQR  VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMsap   sA   sBL  VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMsbn   sB   sC   VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMsbp   sB   sA   VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMscn   sC   sBR  VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMscp   sC   sQL  VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMsqn   sQ   sA   VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMsqp   sQ   sC   VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1

* slave feedback, conducting while CLK is high
XMs12   sBL  clkn sB  VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMs23   sBR  clkp sB  VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMs34   sQL  clkn sQ  VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
XMs41   sQR  clkp sQ  VSS sg13_hv_nmos w=0.30u l=0.45u ng=1

* output C-element of the slave's B and Q, and the output inverter
XMcqn   qn   sQ   qcn VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMcbn   qcn  sB   VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMcqp   qn   sQ   qcp VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
XMcbp   qcp  sB   VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
XMon    Q    qn   VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMop    Q    qn   VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
.ends ixw_dff_fb
