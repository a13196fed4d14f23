* ctrl: phase generator
*.PININFO CLK:I REQ:I WEQ:I PRE:O PRE_B:O SE_B:O PREX_B:O LAT:O REN:O WEN:O WDEN:O PREW_B:O VDD:B VSS:B
.subckt ctrl CLK REQ WEQ PRE PRE_B SE_B PREX_B LAT REN WEN WDEN PREW_B VDD VSS
*
* Order. CLK rise: PRE_B, PREW_B rise (C0B) and PRE falls (CLK); SE_B falls (TSE); PREX_B rises
* (TPXB); REN/WEN, WDEN, LAT rise with TEND and the replica's RDONE, whichever is later.
* CLK fall: REN/WEN fall (C0); LAT and WDEN fall (TLAT); PRE, SE_B rise (TOFF)
* and PRE_B, PREW_B, PREX_B fall (TOFFB, one fast stage later).
* The phase lines are driven by their NAND2/NOR2 directly: the edge at CLK rise goes through one
* wide parallel device; the edge of step 3 at CLK fall through the series pair, where a slower
* edge costs only precharge time. Chain lengths as run in benches/phases.sp: steps of 161 to 174 ps
* at ff_cold, CLK rise to far-end RWL 1.45 ns at ss_hot.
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
* C0 -> D3 (TSE): one step of the CLK-rise order after PRE
XMP_dl1 D1 C0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.21 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl1 D1 C0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.21 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.21 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.21 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl3 D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.21 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl3 D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.21 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D3 -> D5 (TLAT): at CLK fall LAT and WDEN one step after the far-end wordlines
XMP_dl4 D4 D3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.28 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl4 D4 D3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.28 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl5 D5 D4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.28 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl5 D5 D4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.28 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D5 -> D6 (TPXB): one step of the CLK-rise order after SE_B
XMP_dl6 D6 D5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl6 D6 D5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D6 -> D9 (TEND): one step after PREX_B, less the NAND4 and driver that follow TEND
XMP_dl7 D7 D6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.21 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl7 D7 D6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.21 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl8 D8 D7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.21 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl8 D8 D7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.21 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl9 D9 D8 VDD VDD sky130_fd_pr__pfet_01v8 L=0.21 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl9 D9 D8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.21 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D9 -> D11 (TOFF): at CLK fall the precharge signals one step after LAT and WDEN
XMP_dl10 D10 D9 VDD VDD sky130_fd_pr__pfet_01v8 L=0.22 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl10 D10 D9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.22 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_dl11 D11 D10 VDD VDD sky130_fd_pr__pfet_01v8 L=0.22 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_dl11 D11 D10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.22 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap buffers, one inverter each off the chain, so that their loads do not slow it: TSE
* (positive) from D3 drives SE_B's NOR2 (7.5 um of gate); TLAT from D5 and TEND from D9 (both
* positive) drive four NAND4 (about 16 um); TPXB (negative) from D6 drives PREX_B's NAND2 (7 um);
* TOFF (positive) from D11, and TOFFB after it, drive the step-3 devices and the replica clock
XMP_tse TSE D3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN_tse TSE D3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_tlat TLAT D5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_tlat TLAT D5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_tpxb TPXB D6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN_tpxb TPXB D6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_tend TEND D9 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN_tend TEND D9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_toff TOFF D11 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_toff TOFF D11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_toffb TOFFB TOFF VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN_toffb TOFFB TOFF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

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
* more NAND2 gate of load), the predecode NAND2 (0.84), the line inverter (2.0/1.0) on 40 um of
* wire and four NAND3 gates, then the row NAND3 (0.84/1.26) into one wldrv gate (5.0/2.0)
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
CW_rp RP VSS 8f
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

* ---- precharge-side lines, each driven by its gate ----
* PRE_B = not (C0B and TOFFB): PMOS on C0B W=4.0 lifts 32 fF of column gates + 12.8 fF of wire
* in about 60 ps at tt; PMOS on TOFFB (1.0) holds it from CLK fall to TOFF; NMOS pair 3.0 each
XMP_preb_c PRE_B C0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_preb_o PRE_B TOFFB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_preb_c PRE_B C0B NPREB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.435 pd=6.58 ps=3.29
XMN_preb_o NPREB TOFFB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.435 as=0.87 pd=3.29 ps=6.58
* PREW_B = not (C0B and TOFFB), 64 fF + 12.8 fF: PMOS 6.0 on C0B, 1.5 on TOFFB; NMOS 4.0 each
XMP_prewb_c PREW_B C0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP_prewb_o PREW_B TOFFB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN_prewb_c PREW_B C0B NPREWB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 ad=1.16 as=0.58 pd=8.58 ps=4.29
XMN_prewb_o NPREWB TOFFB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 ad=0.58 as=1.16 pd=4.29 ps=8.58
* PRE = not (CLK or TOFF), 48 fF + 12.8 fF, straight from the CLK pin so that it falls with PRE_B:
* NMOS 2.5 on CLK drops it in about 50 ps at tt, 1.0 on TOFF holds it low until TOFF falls; PMOS
* pair 5.0 each (7.5 um of gate on the pin, about 12 fF)
XMN_pre_c PRE CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN_pre_o PRE TOFF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_pre_o NPRE TOFF VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 ad=1.45 as=0.725 pd=10.58 ps=5.29
XMP_pre_c PRE CLK NPRE VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 ad=0.725 as=1.45 pd=5.29 ps=10.58
* SE_B = not (TSE or TOFF), 48 fF + 12.8 fF: NMOS 2.5 on TSE, 1.0 on TOFF; PMOS pair 5.0 each
XMN_seb_t SE_B TSE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN_seb_o SE_B TOFF VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_seb_o NSEB TOFF VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 ad=1.45 as=0.725 pd=10.58 ps=5.29
XMP_seb_t SE_B TSE NSEB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 ad=0.725 as=1.45 pd=5.29 ps=10.58
* PREX_B = not (TPXB and TOFFB), 32 fF + 12.8 fF: PMOS 4.0 on TPXB, 1.0 on TOFFB; NMOS 3.0 each
XMP_prexb_t PREX_B TPXB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_prexb_o PREX_B TOFFB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_prexb_t PREX_B TPXB NPREXB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.435 pd=6.58 ps=3.29
XMN_prexb_o NPREXB TOFFB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.435 as=0.87 pd=3.29 ps=6.58

* ---- access-side lines: NAND4 of TEND, RDONE, the cycle's enable and C0 or TLAT, then a driver ----
* NMOS 2.5 in series (TEND, the last to rise, next to the output), PMOS 1.0 each: the rise of
* each line and its fall take two stages
* REN = TEND and RDONE and C0 and REQ: driver 6.0/3.0 for the decoder's 16 NAND3 gates (about
* 50 fF) + 12.8 fF of wire; falls with C0, first of the CLK-fall steps
XMP_ren_t RENB TEND VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_ren_d RENB RDONE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_ren_c RENB C0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_ren_q RENB REQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_ren_t RENB TEND RENB1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.725 as=0.3625 pd=5.58 ps=2.79
XMN_ren_d RENB1 RDONE RENB2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XMN_ren_c RENB2 C0 RENB3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.3625 as=0.3625 pd=2.79 ps=2.79
XMN_ren_q RENB3 REQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XMP_ren REN RENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN_ren REN RENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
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
* LAT = TEND and RDONE and TLAT and REQ: driver 5.0/2.5 for 48 fF + 12.8 fF; falls with TLAT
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
* WDEN = TEND and RDONE and TLAT and WEQ: NAND4 NMOS 3.5 and driver 9.0/4.5 for 96 fF + 12.8 fF,
* so it rises with LAT; PMOS 1.26 for its larger driver, so it falls with TLAT about as LAT does
XMP_wden_t WDENB TEND VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_wden_d WDENB RDONE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_wden_l WDENB TLAT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_wden_q WDENB WEQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN_wden_t WDENB TEND WDENB1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=1.015 as=0.5075 pd=7.58 ps=3.79
XMN_wden_d WDENB1 RDONE WDENB2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=0.5075 as=0.5075 pd=3.79 ps=3.79
XMN_wden_l WDENB2 TLAT WDENB3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=0.5075 as=0.5075 pd=3.79 ps=3.79
XMN_wden_q WDENB3 WEQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 ad=0.5075 as=1.015 pd=3.79 ps=7.58
XMP_wden WDEN WDENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=9.0 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMN_wden WDEN WDENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58

* control-line wire: 16 columns x 4 um = 64 um at 0.2 fF/um on each output (estimated until drawn)
CW_pre PRE VSS 12.8f
CW_preb PRE_B VSS 12.8f
CW_seb SE_B VSS 12.8f
CW_prexb PREX_B VSS 12.8f
CW_lat LAT VSS 12.8f
CW_ren REN VSS 12.8f
CW_wen WEN VSS 12.8f
CW_wden WDEN VSS 12.8f
CW_prewb PREW_B VSS 12.8f
.ends ctrl
