* ==============================================================================
* leaf.spice  Leaf circuits of the gain-cell coefficient store
* ==============================================================================

* Hand-written; make_netlist.tcl copies these subcircuits ahead of the
* array it generates.

* ------------------------------------------------------------------------------
* Gain cell
* ------------------------------------------------------------------------------

* The storage node lies on the capacitor's Metal5 plate (MINUS), and the
* top plate is tied to VSS.
.subckt gain_cell WBL WWL RBL RWL VDD VSS
XW      SN WWL WBL VDD               sg13_lv_pmos w=0.15u l=1u ng=1
XR      RBL SN RWL VSS               sg13_lv_nmos w=0.3u l=0.13u ng=1
XC      VSS SN                       cap_cmim w=1.8u l=1.8u
.ends gain_cell

* ------------------------------------------------------------------------------
* Logic gates
* ------------------------------------------------------------------------------

.subckt inverter IN OUT VDD VSS
XN      OUT IN VSS VSS               sg13_lv_nmos w=0.5u l=0.13u ng=1
XP      OUT IN VDD VDD               sg13_lv_pmos w=1u l=0.13u ng=1
.ends inverter

.subckt inverter_strong IN OUT VDD VSS
XN      OUT IN VSS VSS               sg13_lv_nmos w=2u l=0.13u ng=2
XP      OUT IN VDD VDD               sg13_lv_pmos w=4u l=0.13u ng=4
.ends inverter_strong

* long devices, for the delay chains
.subckt inverter_slow IN OUT VDD VSS
XN      OUT IN VSS VSS               sg13_lv_nmos w=0.3u l=0.85u ng=1
XP      OUT IN VDD VDD               sg13_lv_pmos w=0.6u l=0.85u ng=1
.ends inverter_slow

.subckt nand2 A B OUT VDD VSS
XNA     OUT A MID VSS                sg13_lv_nmos w=1u l=0.13u ng=1
XNB     MID B VSS VSS                sg13_lv_nmos w=1u l=0.13u ng=1
XPA     OUT A VDD VDD                sg13_lv_pmos w=1u l=0.13u ng=1
XPB     OUT B VDD VDD                sg13_lv_pmos w=1u l=0.13u ng=1
.ends nand2

.subckt nand3 A B C OUT VDD VSS
XNA     OUT A MID1 VSS               sg13_lv_nmos w=1.5u l=0.13u ng=1
XNB     MID1 B MID2 VSS              sg13_lv_nmos w=1.5u l=0.13u ng=1
XNC     MID2 C VSS VSS               sg13_lv_nmos w=1.5u l=0.13u ng=1
XPA     OUT A VDD VDD                sg13_lv_pmos w=1u l=0.13u ng=1
XPB     OUT B VDD VDD                sg13_lv_pmos w=1u l=0.13u ng=1
XPC     OUT C VDD VDD                sg13_lv_pmos w=1u l=0.13u ng=1
.ends nand3

.subckt nor2 A B OUT VDD VSS
XNA     OUT A VSS VSS                sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB     OUT B VSS VSS                sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA     MID A VDD VDD                sg13_lv_pmos w=2u l=0.13u ng=1
XPB     OUT B MID VDD                sg13_lv_pmos w=2u l=0.13u ng=1
.ends nor2

* ------------------------------------------------------------------------------
* Word-line drivers
* ------------------------------------------------------------------------------

* WWL is low active: the row's select and the write enable meet in the
* NAND2, and the final stage restores its polarity.
.subckt wwl_driver SEL WE WWL VDD VSS
XG      SEL WE SN VDD VSS            nand2
XI      SN S VDD VSS                 inverter
XN      WWL S VSS VSS                sg13_lv_nmos w=1u l=0.13u ng=1
XP      WWL S VDD VDD                sg13_lv_pmos w=1u l=0.13u ng=1
.ends wwl_driver

* The selected RWL is pulled to VRL, not to ground.
.subckt rwl_driver SEL RE RWL VRL VDD VSS
XG      SEL RE SN VDD VSS            nand2
XI      SN S VDD VSS                 inverter
XN      RWL S VRL VSS                sg13_lv_nmos w=6u l=0.13u ng=2
XP      RWL S VDD VDD                sg13_lv_pmos w=1u l=0.13u ng=1
.ends rwl_driver

* ------------------------------------------------------------------------------
* Decoder row
* ------------------------------------------------------------------------------

.subckt decoder_row A B C SEL VDD VSS
XG      A B C SN VDD VSS             nand3
XI      SN SEL VDD VSS               inverter
.ends decoder_row

* ------------------------------------------------------------------------------
* Bitline circuits
* ------------------------------------------------------------------------------

* Tristate inverter that drives WBL with D while EN is high
.subckt wbl_driver D EN ENB WBL VDD VSS
XI      D DN VDD VSS                 inverter
XP1     PM DN VDD VDD                sg13_lv_pmos w=2u l=0.13u ng=1
XP2     WBL ENB PM VDD               sg13_lv_pmos w=2u l=0.13u ng=1
XN2     WBL EN NM VSS                sg13_lv_nmos w=1u l=0.13u ng=1
XN1     NM DN VSS VSS                sg13_lv_nmos w=1u l=0.13u ng=1
.ends wbl_driver

* Transmission gate from WBL to the park node while EN is high
.subckt park_gate WBL PARK EN ENB VDD VSS
XN      WBL EN PARK VSS              sg13_lv_nmos w=1u l=0.13u ng=1
XP      WBL ENB PARK VDD             sg13_lv_pmos w=1u l=0.13u ng=1
.ends park_gate

.subckt precharge RBL PRE_N VDD
XP      RBL PRE_N VDD VDD            sg13_lv_pmos w=1u l=0.13u ng=1
.ends precharge

* ------------------------------------------------------------------------------
* Sense stage
* ------------------------------------------------------------------------------

* StrongARM latch. OUTN falls when INP lies above INN, and both outputs
* are reset high while CLK is low. The input devices are kept small because
* their gate charge kicks both inputs down at the clock edge.
.subckt strongarm INP INN CLK OUTP OUTN VDD VSS
XT      TAIL CLK VSS VSS             sg13_lv_nmos w=2u l=0.13u ng=2
XIP     XP INP TAIL VSS              sg13_lv_nmos w=0.5u l=0.26u ng=1
XIN     XN INN TAIL VSS              sg13_lv_nmos w=0.5u l=0.26u ng=1
XLNN    OUTN OUTP XP VSS             sg13_lv_nmos w=1u l=0.13u ng=1
XLNP    OUTP OUTN XN VSS             sg13_lv_nmos w=1u l=0.13u ng=1
XLPN    OUTN OUTP VDD VDD            sg13_lv_pmos w=1u l=0.13u ng=1
XLPP    OUTP OUTN VDD VDD            sg13_lv_pmos w=1u l=0.13u ng=1
XRON    OUTN CLK VDD VDD             sg13_lv_pmos w=0.5u l=0.13u ng=1
XROP    OUTP CLK VDD VDD             sg13_lv_pmos w=0.5u l=0.13u ng=1
XRXN    XP CLK VDD VDD               sg13_lv_pmos w=0.5u l=0.13u ng=1
XRXP    XN CLK VDD VDD               sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends strongarm

* NOR set-reset latch; Q is the bit read
.subckt sr_latch S R Q QN VDD VSS
XR      R QN Q VDD VSS               nor2
XS      S Q QN VDD VSS               nor2
.ends sr_latch

* Comparator and latch of one column. A bit of 1 discharges RBL under REF,
* so OUTP falls and sets the latch.
* The comparator sees REF through its own rppd on a local cap_cmim of about
* the bitline's load, so the clock's kick moves both inputs alike and does
* not reach the shared REF.
.subckt sense RBL REF CLK Q VDD VSS
XRR     REF REFL VSS                 rppd w=0.5u l=300u
XCR     VSS REFL                     cap_cmim w=2.8u l=2.8u
XC      RBL REFL CLK OUTP OUTN VDD VSS strongarm
XIS     OUTP S VDD VSS               inverter
XIR     OUTN R VDD VSS               inverter
XL      S R Q QN VDD VSS             sr_latch
.ends sense

* Static output latch, transparent while LD is high
.subckt output_latch D LD LDB Q VDD VSS
XTN     D LD M VSS                   sg13_lv_nmos w=0.5u l=0.13u ng=1
XTP     D LDB M VDD                  sg13_lv_pmos w=0.5u l=0.13u ng=1
XI1     M MB VDD VSS                 inverter
XI2     MB F VDD VSS                 inverter
XFN     F LDB M VSS                  sg13_lv_nmos w=0.5u l=0.13u ng=1
XFP     F LD M VDD                   sg13_lv_pmos w=0.5u l=0.13u ng=1
XO      MB Q VDD VSS                 inverter
.ends output_latch

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.subckt delay_chain IN OUT VDD VSS
XD1     IN N1 VDD VSS                inverter_slow
XD2     N1 N2 VDD VSS                inverter_slow
XD3     N2 N3 VDD VSS                inverter_slow
XD4     N3 N4 VDD VSS                inverter_slow
XD5     N4 N5 VDD VSS                inverter_slow
XD6     N5 OUT VDD VSS               inverter_slow
.ends delay_chain

* REW holds the read word line for the chain's delay after RE falls, and
* CLK is high over that delay, so the comparators decide while the row is
* still selected. CLK comes from a plain inverter: with a strong one, its
* edge into the kickback on REF stopped a run at ss and 1.2 V on a too
* small time step.
.subckt read_timing RE REW CLK VDD VSS
XI1     RE REN VDD VSS               inverter
XI2     REN REB VDD VSS              inverter
XD      REB RED VDD VSS              delay_chain
XI3     RED REDN VDD VSS             inverter
XW      REB RED REWN VDD VSS         nor2
XI4     REWN REW VDD VSS             inverter
XC      REB REDN CLKR VDD VSS        nor2
XB1     CLKR CLKN VDD VSS            inverter
XB2     CLKN CLK VDD VSS             inverter
.ends read_timing

* The bitline drivers stay on for the chain's delay after WE falls, so
* that every WWL has closed before WBL returns to the park.
.subckt write_timing WE WEB WEX WEXN VDD VSS
XI1     WE WEN VDD VSS               inverter
XI2     WEN WEB VDD VSS              inverter
XD      WEB WED VDD VSS              delay_chain
XW      WEB WED WEXR VDD VSS         nor2
XB1     WEXR WEX VDD VSS             inverter_strong
XB2     WEX WEXN VDD VSS             inverter_strong
.ends write_timing

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------

* Current-mode bandgap after Banba: the amplifier holds A and B equal, so
* each branch carries VBE / R1 + VT ln 8 / R0, and R3 turns a copy of it
* into REFO. The drains of M1 and M2 sit on RXA and RXB so that they lie
* near REFO and the mirror keeps its ratio at 1.08 V. R1A is 2 % longer
* than R1B: with the diodes off, A then lies above B and the loop drives
* the current up, out of the state where both branches are resistors.
.subckt park_reference PARK VDD VSS
* mirror
XM1     A1 PG VDD VDD                sg13_lv_pmos w=16u l=2u ng=8
XM2     B1 PG VDD VDD                sg13_lv_pmos w=16u l=2u ng=8
XM3     REFO PG VDD VDD              sg13_lv_pmos w=16u l=2u ng=8
XM4     ND PG VDD VDD                sg13_lv_pmos w=2u l=2u ng=1
XMB     PARK PG VDD VDD              sg13_lv_pmos w=16u l=2u ng=8

* core, one and eight pnp
XRXA    A1 A VSS                     rppd w=0.5u l=30u
XRXB    B1 B VSS                     rppd w=0.5u l=30u
XR1A    A VSS VSS                    rppd w=0.5u l=420u
XR1B    B VSS VSS                    rppd w=0.5u l=411u
XR0     B E VSS                      rppd w=0.5u l=47u
XQ1     VSS VSS A                    pnpMPA
XQ21    VSS VSS E                    pnpMPA
XQ22    VSS VSS E                    pnpMPA
XQ23    VSS VSS E                    pnpMPA
XQ24    VSS VSS E                    pnpMPA
XQ25    VSS VSS E                    pnpMPA
XQ26    VSS VSS E                    pnpMPA
XQ27    VSS VSS E                    pnpMPA
XQ28    VSS VSS E                    pnpMPA

* amplifier
XND     ND ND VSS VSS                sg13_lv_nmos w=2u l=2u ng=2
XT      TAIL ND VSS VSS              sg13_lv_nmos w=2u l=2u ng=2
XIA     DA B TAIL VSS                sg13_lv_nmos w=4u l=1u ng=2
XIB     PG A TAIL VSS                sg13_lv_nmos w=4u l=1u ng=2
XLA     DA DA VDD VDD                sg13_lv_pmos w=1u l=2u ng=1
XLB     PG DA VDD VDD                sg13_lv_pmos w=1u l=2u ng=1

* start-up, released once ND carries current
XSP     S VSS VDD VDD                sg13_lv_pmos w=0.15u l=30u ng=1
XSD     S ND VSS VSS                 sg13_lv_nmos w=2u l=2u ng=2
XST     PG S VSS VSS                 sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference level
XR3     REFO VSS VSS                 rppd w=0.5u l=326u

* Replica follower: MR and MF run at one current density, so PARK lies
* at REFO. The capacitor on VG holds it against the gate coupling of MF
* when a write's bitlines join PARK.
XMR     VG VG REFO REFO              sg13_lv_pmos w=1u l=0.5u ng=1
XMK     VG ND VSS VSS                sg13_lv_nmos w=1u l=2u ng=1
XCG     VSS VG                       cap_cmim w=10u l=10u
XMF     VSS VG PARK PARK             sg13_lv_pmos w=16u l=0.5u ng=16
.ends park_reference

* One rppd string sets REF near 0.83 VDD and, through the follower's
* replica, the gate GV that puts VRL near VDD / 3.
.subckt levels REF VRL PARK VDD VSS
XRA     VDD REF VSS                  rppd w=0.5u l=48u
XRB     REF GV VSS                   rppd w=0.5u l=36u
XM0     GV GV VT VSS                 sg13_lv_nmos w=1.6u l=1u ng=4
XRC     VT VSS VSS                   rppd w=0.5u l=96u
XCR     VSS REF                      cap_cmim w=10u l=10u

* bias of the follower
XRB1    PB VSS VSS                   rppd w=0.5u l=135u
XPB     PB PB VDD VDD                sg13_lv_pmos w=2u l=1u ng=2
XPI     X PB VDD VDD                 sg13_lv_pmos w=4u l=1u ng=4

* flipped-follower sink
XM1     X GV VRL VSS                 sg13_lv_nmos w=4u l=1u ng=10
XM2     VRL X VSS VSS                sg13_lv_nmos w=1u l=0.13u ng=1
XCV     VSS VRL                      cap_cmim w=14u l=14u

* park, decoupled
XPR     PARK VDD VSS                 park_reference
XCP     VSS PARK                     cap_cmim w=14u l=14u
.ends levels
