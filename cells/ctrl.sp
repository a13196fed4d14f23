* ctrl: phase generator
*.PININFO CLK:I REQ:I WEQ:I PRE:O PRE_B:O SE_B:O PREX_B:O LAT:O REN:O WEN:O WDEN:O PREW_B:O VDD:B VSS:B
.subckt ctrl CLK REQ WEQ PRE PRE_B SE_B PREX_B LAT REN WEN WDEN PREW_B VDD VSS
*
* Order. CLK rise: PRE_B rises (C0B) and PRE falls (CLK); SE_B falls (TSO); PREX_B rises
* (TPXB); REN/WEN, WDEN, LAT rise with TEND and the replica's RDONE, whichever is later.
* CLK fall: REN/WEN fall (C0); LAT and WDEN fall (TLAT); SE_B and PRE rise (TOFFB, TOFF) and
* PREW_B falls; PRE_B and PREX_B fall (TOFF2B) only once SE_B is high, so that MP4 and MP7 are
* never on together and y is reset before X is precharged.
* SE_B and PREX_B switch only in read cycles, PREW_B only in write cycles: REQ (WEQ) gates the
* one term that holds both edges of each (TSO = TSE or TOFF, TPXO = TPX or TOFF2), so no edge is
* left from the other term. TSO rises with the old TSE, after the registers have settled.
* As run in benches/phases.py on the drawn blocks' loads: CLK-rise steps of 191, 162 and 163 ps
* at ff_cold, SE_B at 90% 134 ps ahead of PRE_B and 203 ps ahead of PREX_B at ff_cold. In the
* macro's read bench CLK rise to RWL is about 1.6 ns at ss_hot, over the 1.5 ns budget: REN waits
* for TEND, and the chain's CLK-rise steps are bound by 150 ps at ff_cold, 2.1 times faster.
*
* clock input: 4.0/2.0 (about 9 fF on the pin; with PRE's NOR2 and the replica clock ctrl puts
* about 25 fF beside the 26 registers' 40 fF) for C0B's 40 fF
XMP_ckin C0B CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_ckin C0B CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C0 drives the chain and the REN and WEN NAND4 (about 15 fF)
XMP_c0 C0 C0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN_c0 C0 C0B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* delay chain from C0, minimum-width inverters each loaded by the next and at most one tap
* buffer; the channel length of each segment sets its step (at tt a stage is about 40 ps at
* L=0.15, 80 ps at L=0.3; ss_hot about 2.1x ff_cold)
* C0 -> D3 (TSEB from D2): one step of the CLK-rise order after PRE_B
XMP_dl1 D1 C0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.22 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl1 D1 C0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.22 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.22 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.22 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl3 D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.22 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl3 D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.22 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D3 -> D5 (TPXB from D4, TLAT from D5): at CLK fall LAT and WDEN one step after the far-end wordlines
XMP_dl4 D4 D3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.28 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl4 D4 D3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.28 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl5 D5 D4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.28 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl5 D5 D4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.28 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D5 -> D6
XMP_dl6 D6 D5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.21 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl6 D6 D5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.21 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D6 -> D9 (TEND): one step after PREX_B, less the NAND4 and driver that follow TEND
XMP_dl7 D7 D6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.24 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl7 D7 D6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.24 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl8 D8 D7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.24 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl8 D8 D7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.24 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl9 D9 D8 VDD VDD sky130_fd_pr__pfet_01v8 L=0.24 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl9 D9 D8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.24 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D9 -> D11 (TOFF): at CLK fall PRE one step after LAT and WDEN
XMP_dl10 D10 D9 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl10 D10 D9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl11 D11 D10 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl11 D11 D10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D11 -> D12 (TOFFB): SE_B rises one step after LAT and WDEN
XMP_dl12 D12 D11 VDD VDD sky130_fd_pr__pfet_01v8 L=0.28 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl12 D12 D11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.28 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D12 -> D18 (TOFF2B): PRE_B and PREX_B fall after SE_B has risen to 90%, with MP4's turn-on
* (PRE_B at VDD - |Vtp|, near 80% of VDD at ff_cold) 50 ps or more behind it
XMP_dl13 D13 D12 VDD VDD sky130_fd_pr__pfet_01v8 L=0.27 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl13 D13 D12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.27 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl14 D14 D13 VDD VDD sky130_fd_pr__pfet_01v8 L=0.27 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl14 D14 D13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.27 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl15 D15 D14 VDD VDD sky130_fd_pr__pfet_01v8 L=0.27 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl15 D15 D14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.27 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl16 D16 D15 VDD VDD sky130_fd_pr__pfet_01v8 L=0.27 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl16 D16 D15 VSS VSS sky130_fd_pr__nfet_01v8 L=0.27 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl17 D17 D16 VDD VDD sky130_fd_pr__pfet_01v8 L=0.27 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl17 D17 D16 VSS VSS sky130_fd_pr__nfet_01v8 L=0.27 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl18 D18 D17 VDD VDD sky130_fd_pr__pfet_01v8 L=0.27 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl18 D18 D17 VSS VSS sky130_fd_pr__nfet_01v8 L=0.27 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap buffers, one inverter each off the chain, so that their loads do not slow it: TSEB
* (negative) from D2 and TOFFB (negative) from D12 drive TSO's NAND2 (6 um of gate); TLAT from D5
* and TEND from D9 (both positive) drive four NAND4 (about 14 um); TPXB (negative) from D4 drives
* TPXO's NAND2 (2 um); TOFF (positive) from D11 drives PRE's NOR2 and the replica clock (6 um);
* TOFF2B (negative) from D16 drives PRE_B's and TPXO's NAND2 (6 um)
XMP_tseb TSEB D2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN_tseb TSEB D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_tlat TLAT D5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_tlat TLAT D5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_tpxb TPXB D4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_tpxb TPXB D4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_tend TEND D9 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN_tend TEND D9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_toffb TOFFB D12 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN_toffb TOFFB D12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_toff TOFF D11 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_toff TOFF D11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_toff2b TOFF2B D18 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN_toff2b TOFF2B D18 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- replica of register + predecoder + NAND3 ----
* replica clock: RCKB = NOR(CLK, TOFF) plays the register's CKB, one stage after the CLK pin as
* in a real register; it returns high only after TOFF falls, long after LAT and WDEN have fallen
XMP_rck_a RCKN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
XMP_rck_b RCKB TOFF RCKN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
XMN_rck_a RCKB CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_rck_b RCKB TOFF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_rck RCK RCKB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rck RCK RCKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* register copy: the dff master inverter (0.84/0.42) holding 0, its slave gate (0.42/0.42) into
* RS1, the 1.26/0.64 output inverter; RS1 is set again in precharge through a keeper-sized gate
XMP_rmst RM2 VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rmst RM2 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_rtgsl RS1 RCK  RM2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_rtgsl RS1 RCKB RM2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_rset RSET VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_rset RSET VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_rtgsk RS1 RCKB RSET VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_rtgsk RS1 RCK  RSET VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_rq RQ RS1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN_rq RQ RS1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* RQ's matched load: the register's keeper and QB inverter gates, two predecode NAND2 gates
XMP_rld_skp VDD RQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_rld_skp VSS RQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_rld_qb VDD RQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rld_qb VSS RQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_rld_qn1 VDD RQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rld_qn1 VSS RQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_rld_qn2 VDD RQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rld_qn2 VSS RQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* decoder copy, slowest path to a deselected row: the address complement (0.84/0.42, plus one
* more NAND2 gate of load), the predecode NAND2 (0.84), the line inverter (2.0/1.0) on the
* farthest P line's wire and four NAND3 gates, then the row NAND3 (0.84/1.26) into one wordline
* driver's gates (5.0/2.0)
XMP_rab RAB RQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rab RAB RQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_rld_ab VDD RAB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rld_ab VSS RAB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_rnd2a RPB RAB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_rnd2b RPB VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rnd2a RPB RAB RPS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XMN_rnd2b RPS VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMP_rp RP RPB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_rp RP RPB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the replica's P line carries the farthest real line's strap, about 110 um
CW_rp RP VSS 22f
XMP_rld_p1 VDD RP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rld_p1 VSS RP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_rld_p2 VDD RP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rld_p2 VSS RP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_rld_p3 VDD RP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rld_p3 VSS RP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_rnd3e RDONE VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_rnd3a RDONE RP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_rnd3b RDONE VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_rnd3e RDONE VDD RDU VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XMN_rnd3a RDU RP RDL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XMN_rnd3b RDL VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
XMP_rld_wl VDD RDONE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_rld_wl VSS RDONE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- precharge-side lines ----
* sized for the extracted column with its dout and wdrv, 16 times the charge of each edge:
* PRE 26 fF, PRE_B 64 fF, SE_B 102 fF, PREX_B 18 fF, PREW_B 36 fF at tt, with the straps of
* cells/nailrf_wires.sp. A lighter line only speeds its own edge; the order is set by the chain.
* PRE_B = not (C0B and TOFF2B), in every cycle: PMOS 5.0 on C0B lifts it in about 50 ps at tt;
* PMOS 1.0 on TOFF2B holds it to TOFF2B; NMOS pair 3.0 each, TOFF2B (last) next to the output
XMP_preb_c PRE_B C0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP_preb_o PRE_B TOFF2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_preb_o PRE_B TOFF2B NPREB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.435 pd=6.58 ps=3.29
XMN_preb_c NPREB C0B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.435 as=0.87 pd=3.29 ps=6.58
* PRE = not (CLK or TOFF), in every cycle, straight from the CLK pin so that it falls with
* PRE_B: NMOS 1.5 on CLK, 0.6 on TOFF that only holds it; PMOS pair 3.0 each
* At CLK fall PRE rises 27 to 90 ps before SE_B, so MN13 closes while MP7 still joins n1 to y;
* after a read of 0, y's peak is 7 to 8 mV above that with PRE after SE_B and X within 4 mV
XMN_pre_c PRE CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN_pre_o PRE TOFF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP_pre_o NPRE TOFF VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.435 pd=6.58 ps=3.29
XMP_pre_c PRE CLK NPRE VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 ad=0.435 as=0.87 pd=3.29 ps=6.58

* TSO = TSE or TOFF = not (TSEB and TOFFB): rises at CLK rise with TSEB, falls at CLK fall with
* TOFFB; drives SE_B's and PREW_B's NAND2 (about 17 um), so its edges are kept sharp
XMP_tso_s TSO TSEB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_tso_o TSO TOFFB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_tso_o TSO TOFFB NTSO VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.435 pd=6.58 ps=3.29
XMN_tso_s NTSO TSEB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.435 as=0.87 pd=3.29 ps=6.58
* SE_B = not (REQ and TSO): the rise at CLK fall orders the precharge, so it goes through one
* PMOS on TSO, 8.0; PMOS 0.6 on REQ only holds SE_B high in cycles without a read; NMOS pair 8.0,
* REQ (settled first) at the bottom, so SE_B falls early in the CLK-rise step before PREX_B
XMP_seb_t SE_B TSO VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP_seb_q SE_B REQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN_seb_t SE_B TSO NSEB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8.0 ad=2.32 as=1.16 pd=16.58 ps=8.29
XMN_seb_q NSEB REQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8.0 ad=1.16 as=2.32 pd=8.29 ps=16.58
* PREW_B = WEQ and TSO: NAND2 then a 4.0/2.0 driver; it rises one stage ahead of SE_B's fall and
* well ahead of WDEN
XMP_pwb_t PWN TSO VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_pwb_q PWN WEQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN_pwb_t PWN TSO NPWN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.2175 pd=3.58 ps=1.79
XMN_pwb_q NPWN WEQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.2175 as=0.435 pd=1.79 ps=3.58
XMP_prewb PREW_B PWN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_prewb PREW_B PWN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TPXO = TPX or TOFF2 = not (TPXB and TOFF2B): rises at CLK rise with TPXB, falls at CLK fall
* with TOFF2B
* L=0.3 on TPXB's PMOS sets the CLK-rise step after SE_B without a chain stage, so TEND and
* the wordline are not delayed
XMP_tpxo_t TPXO TPXB VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_tpxo_o TPXO TOFF2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN_tpxo_o TPXO TOFF2B NTPXO VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMN_tpxo_t NTPXO TPXB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.145 as=0.29 pd=1.29 ps=2.58
* PREX_B = REQ and TPXO: NAND2 then a 5.0/2.5 driver, for the drawn douts' line, so that PREX_B
* rises midway between SE_B's fall and REN's rise
XMP_pxb_t PXN TPXO VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_pxb_q PXN REQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN_pxb_t PXN TPXO NPXN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMN_pxb_q NPXN REQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMP_prexb PREX_B PXN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_prexb PREX_B PXN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ---- access-side lines: NAND4 of TEND, RDONE, the cycle's enable and C0 or TLAT, then a driver ----
* NMOS 2.5 in series (TEND, the last to rise, next to the output), PMOS 1.0 each: the rise of
* each line and its fall take two stages
* REN = TEND and RDONE and C0 and REQ: driver 8.0/4.0 for the 16 rowdrv NAND3 gates and the
* line along the row strip (about 70 fF) + its strap from ctrl (11 fF); NMOS 3.5 in its NAND4 and
* PMOS 2.0 on C0, so that REN rises 30 ps sooner at ss_hot and falls with C0 well ahead of LAT
XMP_ren_t RENB TEND VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_ren_d RENB RDONE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_ren_c RENB C0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_ren_q RENB REQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_ren_t RENB TEND RENB1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=1.015 as=0.5075 pd=7.58 ps=3.79
XMN_ren_d RENB1 RDONE RENB2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=0.5075 as=0.5075 pd=3.79 ps=3.79
XMN_ren_c RENB2 C0 RENB3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=0.5075 as=0.5075 pd=3.79 ps=3.79
XMN_ren_q RENB3 REQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=0.5075 as=1.015 pd=3.79 ps=7.58
XMP_ren REN RENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN_ren REN RENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* WEN = TEND and RDONE and C0 and WEQ: as REN
XMP_wen_t WENB TEND VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_wen_d WENB RDONE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_wen_c WENB C0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_wen_q WENB WEQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_wen_t WENB TEND WENB1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.725 as=0.3625 pd=5.58 ps=2.79
XMN_wen_d WENB1 RDONE WENB2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XMN_wen_c WENB2 C0 WENB3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XMN_wen_q WENB3 WEQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XMP_wen WEN WENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN_wen WEN WENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
* LAT = TEND and RDONE and TLAT and REQ: driver 5.0/2.5 for 16 douts (41 fF at tt) + its strap;
* falls with TLAT
XMP_lat_t LATB TEND VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_lat_d LATB RDONE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_lat_l LATB TLAT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_lat_q LATB REQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_lat_t LATB TEND LATB1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.725 as=0.3625 pd=5.58 ps=2.79
XMN_lat_d LATB1 RDONE LATB2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XMN_lat_l LATB2 TLAT LATB3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XMN_lat_q LATB3 REQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XMP_lat LAT LATB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_lat LAT LATB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* WDEN = TEND and RDONE and TLAT and WEQ: as LAT, driver 5.0/2.5 for 16 wdrv (44 fF at tt)
* + its 190 um strap (38 fF), so it rises and falls with LAT
XMP_wden_t WDENB TEND VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_wden_d WDENB RDONE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_wden_l WDENB TLAT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_wden_q WDENB WEQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_wden_t WDENB TEND WDENB1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.725 as=0.3625 pd=5.58 ps=2.79
XMN_wden_d WDENB1 RDONE WDENB2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XMN_wden_l WDENB2 TLAT WDENB3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XMN_wden_q WDENB3 WEQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XMP_wden WDEN WDENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_wden WDEN WDENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends ctrl
