phases: phase order, address path and wordlines at CLK rise and fall

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock: 50 ohm, 100 ps edges, first rise at 10 ns after a precharge phase from power-up
Vclk clk_s 0 PULSE(0 {vdd} 10n 100p 100p 4.9n 10n)
Rclk clk_s clk 50

* registered inputs (values captured at the rise of cycles 0..8, launched 0.3 ns after the rise before)
Vre re_s 0 PWL(0 {vdd} 60.3n {vdd} 60.4n 0 70.3n 0 70.4n {vdd})
Rre re_s re 1k
Vwe we_s 0 PWL(0 {vdd} 70.3n {vdd} 70.4n 0 80.3n 0 80.4n {vdd})
Rwe we_s we 1k
Vra0 ra0_s 0 PWL(0 {vdd} 10.3n {vdd} 10.4n 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0 40.3n 0 40.4n {vdd} 50.3n {vdd} 50.4n 0 60.3n 0 60.4n {vdd} 70.3n {vdd} 70.4n 0 80.3n 0 80.4n {vdd})
Rra0 ra0_s ra0 1k
Vwa0 wa0_s 0 PWL(0 0 10.3n 0 10.4n {vdd} 20.3n {vdd} 20.4n 0 30.3n 0 30.4n {vdd} 40.3n {vdd} 40.4n 0 50.3n 0 50.4n {vdd} 60.3n {vdd} 60.4n 0 70.3n 0 70.4n {vdd} 80.3n {vdd} 80.4n 0)
Rwa0 wa0_s wa0 1k
Vra1 ra1_s 0 PWL(0 {vdd} 10.3n {vdd} 10.4n 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0 40.3n 0 40.4n {vdd} 50.3n {vdd} 50.4n 0 60.3n 0 60.4n {vdd} 70.3n {vdd} 70.4n 0 80.3n 0 80.4n {vdd})
Rra1 ra1_s ra1 1k
Vwa1 wa1_s 0 PWL(0 0 10.3n 0 10.4n {vdd} 20.3n {vdd} 20.4n 0 30.3n 0 30.4n {vdd} 40.3n {vdd} 40.4n 0 50.3n 0 50.4n {vdd} 60.3n {vdd} 60.4n 0 70.3n 0 70.4n {vdd} 80.3n {vdd} 80.4n 0)
Rwa1 wa1_s wa1 1k
Vra2 ra2_s 0 PWL(0 {vdd} 10.3n {vdd} 10.4n 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0 40.3n 0 40.4n {vdd} 50.3n {vdd} 50.4n 0 60.3n 0 60.4n {vdd} 70.3n {vdd} 70.4n 0 80.3n 0 80.4n {vdd})
Rra2 ra2_s ra2 1k
Vwa2 wa2_s 0 PWL(0 0 10.3n 0 10.4n {vdd} 20.3n {vdd} 20.4n 0 30.3n 0 30.4n {vdd} 40.3n {vdd} 40.4n 0 50.3n 0 50.4n {vdd} 60.3n {vdd} 60.4n 0 70.3n 0 70.4n {vdd} 80.3n {vdd} 80.4n 0)
Rwa2 wa2_s wa2 1k
Vra3 ra3_s 0 PWL(0 0 10.3n 0 10.4n {vdd} 30.3n {vdd} 30.4n 0 50.3n 0 50.4n {vdd} 70.3n {vdd} 70.4n 0 80.3n 0 80.4n {vdd})
Rra3 ra3_s ra3 1k
Vwa3 wa3_s 0 PWL(0 {vdd} 10.3n {vdd} 10.4n 0 30.3n 0 30.4n {vdd} 40.3n {vdd} 40.4n 0 60.3n 0 60.4n {vdd} 80.3n {vdd} 80.4n 0)
Rwa3 wa3_s wa3 1k
Vdev dev_s 0 PWL(0 {vdd} 10.3n {vdd} 10.4n 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0 40.3n 0 40.4n {vdd} 50.3n {vdd} 50.4n 0 60.3n 0 60.4n {vdd} 70.3n {vdd} 70.4n 0 80.3n 0 80.4n {vdd})
Vdod dod_s 0 PWL(0 0 10.3n 0 10.4n {vdd} 20.3n {vdd} 20.4n 0 30.3n 0 30.4n {vdd} 40.3n {vdd} 40.4n 0 50.3n 0 50.4n {vdd} 60.3n {vdd} 60.4n 0 70.3n 0 70.4n {vdd} 80.3n {vdd} 80.4n 0)
Rd0 dev_s d0 1k
Rd1 dod_s d1 1k
Rd2 dev_s d2 1k
Rd3 dod_s d3 1k
Rd4 dev_s d4 1k
Rd5 dod_s d5 1k
Rd6 dev_s d6 1k
Rd7 dod_s d7 1k
Rd8 dev_s d8 1k
Rd9 dod_s d9 1k
Rd10 dev_s d10 1k
Rd11 dod_s d11 1k
Rd12 dev_s d12 1k
Rd13 dod_s d13 1k
Rd14 dev_s d14 1k
Rd15 dod_s d15 1k

* 26 input registers on the one clock
Xreg_re re clk req req_b vdd vss dff
Xreg_we we clk weq weq_b vdd vss dff
Xreg_ra0 ra0 clk raq0 raq0_b vdd vss dff
Xreg_ra1 ra1 clk raq1 raq1_b vdd vss dff
Xreg_ra2 ra2 clk raq2 raq2_b vdd vss dff
Xreg_ra3 ra3 clk raq3 raq3_b vdd vss dff
Xreg_wa0 wa0 clk waq0 waq0_b vdd vss dff
Xreg_wa1 wa1 clk waq1 waq1_b vdd vss dff
Xreg_wa2 wa2 clk waq2 waq2_b vdd vss dff
Xreg_wa3 wa3 clk waq3 waq3_b vdd vss dff
Xreg_d0 d0 clk dq0 dq0_b vdd vss dff
Xreg_d1 d1 clk dq1 dq1_b vdd vss dff
Xreg_d2 d2 clk dq2 dq2_b vdd vss dff
Xreg_d3 d3 clk dq3 dq3_b vdd vss dff
Xreg_d4 d4 clk dq4 dq4_b vdd vss dff
Xreg_d5 d5 clk dq5 dq5_b vdd vss dff
Xreg_d6 d6 clk dq6 dq6_b vdd vss dff
Xreg_d7 d7 clk dq7 dq7_b vdd vss dff
Xreg_d8 d8 clk dq8 dq8_b vdd vss dff
Xreg_d9 d9 clk dq9 dq9_b vdd vss dff
Xreg_d10 d10 clk dq10 dq10_b vdd vss dff
Xreg_d11 d11 clk dq11 dq11_b vdd vss dff
Xreg_d12 d12 clk dq12 dq12_b vdd vss dff
Xreg_d13 d13 clk dq13 dq13_b vdd vss dff
Xreg_d14 d14 clk dq14 dq14_b vdd vss dff
Xreg_d15 d15 clk dq15 dq15_b vdd vss dff
* data Q: a wdrv D input each (inverter 0.84/0.42 and one 1.5 um gate, about 4 fF)
Cdq0 dq0 vss 4f
Cdq1 dq1 vss 4f
Cdq2 dq2 vss 4f
Cdq3 dq3 vss 4f
Cdq4 dq4 vss 4f
Cdq5 dq5 vss 4f
Cdq6 dq6 vss 4f
Cdq7 dq7 vss 4f
Cdq8 dq8 vss 4f
Cdq9 dq9 vss 4f
Cdq10 dq10 vss 4f
Cdq11 dq11 vss 4f
Cdq12 dq12 vss 4f
Cdq13 dq13 vss 4f
Cdq14 dq14 vss 4f
Cdq15 dq15 vss 4f

* phase generator and its column loads (16 columns' gates; line wire is inside ctrl)
Xctrl clk req weq pre pre_b se_b prex_b lat ren wen wden prew_b vdd vss ctrl
Cl_pre pre vss 48f
Cl_pre_b pre_b vss 32f
Cl_se_b se_b vss 48f
Cl_prex_b prex_b vss 32f
Cl_lat lat vss 48f
Cl_wden wden vss 96f
Cl_prew_b prew_b vss 64f

* row decoders and wordline drivers
Xdec_r raq0 raq1 raq2 raq3 ren rselb0 rselb1 rselb2 rselb3 rselb4 rselb5 rselb6 rselb7 rselb8 rselb9 rselb10 rselb11 rselb12 rselb13 rselb14 rselb15 vdd vss decoder
Xdec_w waq0 waq1 waq2 waq3 wen wselb0 wselb1 wselb2 wselb3 wselb4 wselb5 wselb6 wselb7 wselb8 wselb9 wselb10 wselb11 wselb12 wselb13 wselb14 wselb15 vdd vss decoder
Xrwl0 rselb0 rwl0 vdd vss wldrv
Xrwl1 rselb1 rwl1 vdd vss wldrv
Xrwl2 rselb2 rwl2 vdd vss wldrv
Xrwl3 rselb3 rwl3 vdd vss wldrv
Xrwl4 rselb4 rwl4 vdd vss wldrv
Xrwl5 rselb5 rwl5 vdd vss wldrv
Xrwl6 rselb6 rwl6 vdd vss wldrv
Xrwl7 rselb7 rwl7 vdd vss wldrv
Xrwl8 rselb8 rwl8 vdd vss wldrv
Xrwl9 rselb9 rwl9 vdd vss wldrv
Xrwl10 rselb10 rwl10 vdd vss wldrv
Xrwl11 rselb11 rwl11 vdd vss wldrv
Xrwl12 rselb12 rwl12 vdd vss wldrv
Xrwl13 rselb13 rwl13 vdd vss wldrv
Xrwl14 rselb14 rwl14 vdd vss wldrv
Xrwl15 rselb15 rwl15 vdd vss wldrv
Xwwl0 wselb0 wwl0 vdd vss wldrv
Xwwl1 wselb1 wwl1 vdd vss wldrv
Xwwl2 wselb2 wwl2 vdd vss wldrv
Xwwl3 wselb3 wwl3 vdd vss wldrv
Xwwl4 wselb4 wwl4 vdd vss wldrv
Xwwl5 wselb5 wwl5 vdd vss wldrv
Xwwl6 wselb6 wwl6 vdd vss wldrv
Xwwl7 wselb7 wwl7 vdd vss wldrv
Xwwl8 wselb8 wwl8 vdd vss wldrv
Xwwl9 wselb9 wwl9 vdd vss wldrv
Xwwl10 wselb10 wwl10 vdd vss wldrv
Xwwl11 wselb11 wwl11 vdd vss wldrv
Xwwl12 wselb12 wwl12 vdd vss wldrv
Xwwl13 wselb13 wwl13 vdd vss wldrv
Xwwl14 wselb14 wwl14 vdd vss wldrv
Xwwl15 wselb15 wwl15 vdd vss wldrv

* estimated wordline: four sections of 14 ohm and a quarter of the line's capacitance; FAR is
* the end opposite the driver
.subckt wl_line WL FAR VSS ctot=37f
R1 WL n1 14
C1 n1 VSS {ctot/4}
R2 n1 n2 14
C2 n2 VSS {ctot/4}
R3 n2 n3 14
C3 n3 VSS {ctot/4}
R4 n3 FAR 14
C4 FAR VSS {ctot/4}
.ends wl_line
Xrl0 rwl0 rwlf0 vss wl_line ctot=37f
Xrl1 rwl1 rwlf1 vss wl_line ctot=37f
Xrl2 rwl2 rwlf2 vss wl_line ctot=37f
Xrl3 rwl3 rwlf3 vss wl_line ctot=37f
Xrl4 rwl4 rwlf4 vss wl_line ctot=37f
Xrl5 rwl5 rwlf5 vss wl_line ctot=37f
Xrl6 rwl6 rwlf6 vss wl_line ctot=37f
Xrl7 rwl7 rwlf7 vss wl_line ctot=37f
Xrl8 rwl8 rwlf8 vss wl_line ctot=37f
Xrl9 rwl9 rwlf9 vss wl_line ctot=37f
Xrl10 rwl10 rwlf10 vss wl_line ctot=37f
Xrl11 rwl11 rwlf11 vss wl_line ctot=37f
Xrl12 rwl12 rwlf12 vss wl_line ctot=37f
Xrl13 rwl13 rwlf13 vss wl_line ctot=37f
Xrl14 rwl14 rwlf14 vss wl_line ctot=37f
Xrl15 rwl15 rwlf15 vss wl_line ctot=37f
Xwl0 wwl0 wwlf0 vss wl_line ctot=45f
Xwl1 wwl1 wwlf1 vss wl_line ctot=45f
Xwl2 wwl2 wwlf2 vss wl_line ctot=45f
Xwl3 wwl3 wwlf3 vss wl_line ctot=45f
Xwl4 wwl4 wwlf4 vss wl_line ctot=45f
Xwl5 wwl5 wwlf5 vss wl_line ctot=45f
Xwl6 wwl6 wwlf6 vss wl_line ctot=45f
Xwl7 wwl7 wwlf7 vss wl_line ctot=45f
Xwl8 wwl8 wwlf8 vss wl_line ctot=45f
Xwl9 wwl9 wwlf9 vss wl_line ctot=45f
Xwl10 wwl10 wwlf10 vss wl_line ctot=45f
Xwl11 wwl11 wwlf11 vss wl_line ctot=45f
Xwl12 wwl12 wwlf12 vss wl_line ctot=45f
Xwl13 wwl13 wwlf13 vss wl_line ctot=45f
Xwl14 wwl14 wwlf14 vss wl_line ctot=45f
Xwl15 wwl15 wwlf15 vss wl_line ctot=45f

* measured nodes
.save v(vdd) v(clk) v(pre) v(pre_b) v(se_b) v(prex_b) v(lat) v(ren) v(wen) v(wden) v(prew_b)
.save v(rwlf0) v(rwlf1) v(rwlf2) v(rwlf3) v(rwlf4) v(rwlf5) v(rwlf6) v(rwlf7) v(rwlf8) v(rwlf9) v(rwlf10) v(rwlf11) v(rwlf12) v(rwlf13) v(rwlf14) v(rwlf15)
.save v(wwlf0) v(wwlf1) v(wwlf2) v(wwlf3) v(wwlf4) v(wwlf5) v(wwlf6) v(wwlf7) v(wwlf8) v(wwlf9) v(wwlf10) v(wwlf11) v(wwlf12) v(wwlf13) v(wwlf14) v(wwlf15)
.save v(xdec_r.p0_3) v(xdec_r.p1_1) v(xdec_r.p1_3) v(xdec_w.p0_3) v(xdec_w.p1_1) v(xdec_w.p1_3)

.tran 10p 100n

.control
run
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
* cycle plan: read enable and row, write enable and row (cycles 0..8 from the rise at 10 ns)
compose re values 1 1 1 1 1 1 0 1 1
compose ra values 7 8 15 0 7 8 15 0 15
compose we values 1 1 1 1 1 1 1 0 1
compose wa values 8 7 0 15 0 7 8 15 0
let g_pre_seb = 1
let g_seb_prexb = 1
let g_prexb_en = 1
let g_rwl_lat = 1
let g_wwl_wden = 1
let g_en_pre = 1
let t_rwl = 0
let t_wwl = 0
let t_seq = 0
let k = 0
while k < 9
  let tr = 10e-9 + k*10e-9
  let tw1 = tr - 0.1e-9
  let tw2 = tr + 4.5e-9
  let tw3 = tr + 4.9e-9
  let tw4 = tr + 9.5e-9
  let rek = re[k]
  let wek = we[k]
  let rak = ra[k]
  let wak = wa[k]
  * every name is cleared before its measure, so a failed one leaves no old value to be used
  unlet tclkr tpreb tpre tprewb tseb tprexb tren tlat twen twden trwl twwl
  meas tran tclkr when v(clk)=$&vh rise=1 from=$&tw1 to=$&tw2
  meas tran tpreb when v(pre_b)=$&vh rise=1 from=$&tw1 to=$&tw2
  meas tran tpre when v(pre)=$&vh fall=1 from=$&tw1 to=$&tw2
  meas tran tprewb when v(prew_b)=$&vh rise=1 from=$&tw1 to=$&tw2
  meas tran tseb when v(se_b)=$&vh fall=1 from=$&tw1 to=$&tw2
  meas tran tprexb when v(prex_b)=$&vh rise=1 from=$&tw1 to=$&tw2
  let step1 = tpreb
  if tpre > step1
    let step1 = tpre
  end
  if tprewb > step1
    let step1 = tprewb
  end
  let g = tseb - step1
  if g < g_pre_seb
    let g_pre_seb = g
  end
  let g = tprexb - tseb
  if g < g_seb_prexb
    let g_seb_prexb = g
  end
  let first4 = 1
  if rek > 0.5
    meas tran tren when v(ren)=$&vh rise=1 from=$&tw1 to=$&tw2
    meas tran tlat when v(lat)=$&vh rise=1 from=$&tw1 to=$&tw2
    meas tran trwl when v(rwlf$&rak)=$&vh rise=1 from=$&tw1 to=$&tw2
    let first4 = tren
    if tlat < first4
      let first4 = tlat
    end
    if trwl - tclkr > t_rwl
      let t_rwl = trwl - tclkr
    end
  end
  if wek > 0.5
    meas tran twen when v(wen)=$&vh rise=1 from=$&tw1 to=$&tw2
    meas tran twden when v(wden)=$&vh rise=1 from=$&tw1 to=$&tw2
    meas tran twwl when v(wwlf$&wak)=$&vh rise=1 from=$&tw1 to=$&tw2
    if twen < first4
      let first4 = twen
    end
    if twden < first4
      let first4 = twden
    end
    if twwl - tclkr > t_wwl
      let t_wwl = twwl - tclkr
    end
  end
  let g = first4 - tprexb
  if g < g_prexb_en
    let g_prexb_en = g
  end
  * CLK fall
  unlet tclkf fpreb fpre fseb fprexb fprewb frwl flat fwwl fwden
  meas tran tclkf when v(clk)=$&vh fall=1 from=$&tw3 to=$&tw4
  meas tran fpreb when v(pre_b)=$&vh fall=1 from=$&tw3 to=$&tw4
  meas tran fpre when v(pre)=$&vh rise=1 from=$&tw3 to=$&tw4
  meas tran fseb when v(se_b)=$&vh rise=1 from=$&tw3 to=$&tw4
  meas tran fprexb when v(prex_b)=$&vh fall=1 from=$&tw3 to=$&tw4
  meas tran fprewb when v(prew_b)=$&vh fall=1 from=$&tw3 to=$&tw4
  let first3 = fpreb
  let last3 = fpreb
  let s3 = fpre
  if s3 < first3
    let first3 = s3
  end
  if s3 > last3
    let last3 = s3
  end
  let s3 = fseb
  if s3 < first3
    let first3 = s3
  end
  if s3 > last3
    let last3 = s3
  end
  let s3 = fprexb
  if s3 < first3
    let first3 = s3
  end
  if s3 > last3
    let last3 = s3
  end
  let s3 = fprewb
  if s3 < first3
    let first3 = s3
  end
  if s3 > last3
    let last3 = s3
  end
  if last3 - tclkf > t_seq
    let t_seq = last3 - tclkf
  end
  let last2 = 0
  if rek > 0.5
    meas tran frwl when v(rwlf$&rak)=$&vh fall=1 from=$&tw3 to=$&tw4
    meas tran flat when v(lat)=$&vh fall=1 from=$&tw3 to=$&tw4
    let g = flat - frwl
    if g < g_rwl_lat
      let g_rwl_lat = g
    end
    let last2 = flat
  end
  if wek > 0.5
    meas tran fwwl when v(wwlf$&wak)=$&vh fall=1 from=$&tw3 to=$&tw4
    meas tran fwden when v(wden)=$&vh fall=1 from=$&tw3 to=$&tw4
    let g = fwden - fwwl
    if g < g_wwl_wden
      let g_wwl_wden = g
    end
    if fwden > last2
      let last2 = fwden
    end
  end
  let g = first3 - last2
  if g < g_en_pre
    let g_en_pre = g
  end
  let k = k + 1
end
* wordlines: any other than the addressed one above vdd/2 in a cycle, and addressed ones missing
let wrong_wl = 0
let missed_wl = 0
let k = 0
while k < 9
  let tw1 = 10e-9 + k*10e-9
  let tw2 = tw1 + 9.9e-9
  let rek = re[k]
  let wek = we[k]
  let rak = ra[k]
  let wak = wa[k]
  let j = 0
  while j < 16
    unlet vr vw
    meas tran vr max v(rwlf$&j) from=$&tw1 to=$&tw2
    meas tran vw max v(wwlf$&j) from=$&tw1 to=$&tw2
    let hit = rek * (abs(j - rak) lt 0.5)
    if hit > 0.5
      if vr < vh
        let missed_wl = missed_wl + 1
      end
    else
      if vr > vh
        let wrong_wl = wrong_wl + 1
      end
    end
    let hit = wek * (abs(j - wak) lt 0.5)
    if hit > 0.5
      if vw < vh
        let missed_wl = missed_wl + 1
      end
    else
      if vw > vh
        let wrong_wl = wrong_wl + 1
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
* LAT in the cycle without a read (6), WDEN in the cycle without a write (7)
meas tran lat_idle_v max v(lat) from=70n to=79.9n
meas tran wden_idle_v max v(wden) from=80n to=89.9n
* address settling: old predecode line below vdd/2 to EN above it, on the all-bit steps
* read: cycles 1, 5 (7->8: P0_3, P1_1 fall), 3, 7 (15->0: P0_3, P1_3 fall)
* write: cycles 2 (7->0: P0_3, P1_1), 6 (7->8: P0_3, P1_1), 4, 8 (15->0: P0_3, P1_3)
let addr_slack = 1
compose sk_cyc values 1 5 3 7 2 6 4 8
compose sk_hi values 1 1 3 3 1 1 3 3
compose sk_w values 0 0 0 0 1 1 1 1
let m = 0
while m < 8
  let k = sk_cyc[m]
  let hi = sk_hi[m]
  let iw = sk_w[m]
  let tw1 = 10e-9 + k*10e-9 - 0.1e-9
  let tw2 = tw1 + 4.6e-9
  unlet ta tb te
  if iw > 0.5
    meas tran ta when v(xdec_w.p0_3)=$&vh fall=1 from=$&tw1 to=$&tw2
    meas tran tb when v(xdec_w.p1_$&hi)=$&vh fall=1 from=$&tw1 to=$&tw2
    meas tran te when v(wen)=$&vh rise=1 from=$&tw1 to=$&tw2
  else
    meas tran ta when v(xdec_r.p0_3)=$&vh fall=1 from=$&tw1 to=$&tw2
    meas tran tb when v(xdec_r.p1_$&hi)=$&vh fall=1 from=$&tw1 to=$&tw2
    meas tran te when v(ren)=$&vh rise=1 from=$&tw1 to=$&tw2
  end
  let s = te - ta
  if te - tb < s
    let s = te - tb
  end
  if s < addr_slack
    let addr_slack = s
  end
  let m = m + 1
end
let gap_pre_seb_ps = g_pre_seb*1e12
let gap_seb_prexb_ps = g_seb_prexb*1e12
let gap_prexb_en_ps = g_prexb_en*1e12
let gap_rwl_lat_fall_ps = g_rwl_lat*1e12
let gap_wwl_wden_fall_ps = g_wwl_wden*1e12
let gap_en_pre_fall_ps = g_en_pre*1e12
let t_clk_rwl_ns = t_rwl*1e9
let t_clk_wwl_ns = t_wwl*1e9
let t_fall_seq_ns = t_seq*1e9
let addr_slack_ps = addr_slack*1e12
print gap_pre_seb_ps gap_seb_prexb_ps gap_prexb_en_ps
print gap_rwl_lat_fall_ps gap_wwl_wden_fall_ps gap_en_pre_fall_ps
print t_clk_rwl_ns t_clk_wwl_ns t_fall_seq_ns addr_slack_ps
print wrong_wl missed_wl lat_idle_v wden_idle_v
.endc
.end
