pfd, pump, filter and tcc at lock
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../analog/bias.sp
.include ../analog/refbuf.sp
.include ../analog/pfd.sp
.include ../analog/pump.sp
.include ../analog/filter.sp
.include ../analog/tcc.sp
.param vdd=1.2 vcc=2.5
* 10 gohm node shunts, without which a slow mismatch sample found no operating point on the bias npn
.options method=trap rshunt=1e10

.param vnom=0.6
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* bias block at the corner
xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl ibp ibt i_outbuf i_retime i_spare
+ vdd vcc 0 bias
cw_vmid vmid 0 20f

* receiver diodes on the unused bias outputs
xl1 i_vi i_vi 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2 i_ring i_ring 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4 i_div23a i_div23a 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl5 i_div23b i_div23b 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl6 i_div23c i_div23c 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl7 i_lvl i_lvl 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl8 i_outbuf i_outbuf 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl9 i_retime i_retime 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl10 i_spare i_spare 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* locked pfd, reference and divided clock aligned, two cycles
* the divided clock's driver is a second refbuf, so both pfd inputs see the same edge and load and
* the net charge is that of the pfd and pump alone
vref ref_src 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)
rref ref_src ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
vdiv div_src 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)
rdiv div_src div_in 50
xdivbuf div_in div vdd 0 refbuf
xbuf_ref ref_logic ref vdd 0 sg13g2_buf_1
xbuf_div div_logic div vdd 0 sg13g2_buf_1
xpfd ref div up upb dn dnb phase_ok vdd 0 pfd
xbuf_pok phase_ok_logic phase_ok vdd 0 sg13g2_buf_1

* time points over the measured cycle's pulses, set in the control block
* the pfd's edges are not breakpoints, and at the 100 ps step alone the net charge read up to 5 fC off
vgrid grid 0 pwl(0 0 1n 0)
rgrid grid 0 1k

* wire between the blocks
cw_ref ref 0 10f
cw_div div 0 10f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_pok phase_ok 0 5f

* control pins from kit buffers
venin enin 0 {vdd}
vprein prein 0 0
xben pump_en enin vdd 0 sg13g2_buf_2
xbpre preset prein vdd 0 sg13g2_buf_2

* vctrl held by a source, so its current is the net charge of the three blocks
vhold vctrl 0 {vnom}
xpump up upb dn dnb pump_en vctrl ibp vdd vcc 0 pump
xfilter vctrl cz vmid preset vdd 0 filter
xtcc vctrl cz vmid preset ibt vdd vcc 0 tcc

.control
set num_threads=1
set failed = 0
set spemax = 0
set mismmax = 0
set gmrepmin = 1
set gmrepmax = 0
set gmcompmin = 1
set gmcompmax = 0

* a breakpoint every 20 ps from 11 to 12.8 ns
let npoints = 91
let grid = vector(2*npoints)
let k = 0
while k lt npoints
  let grid[2*k] = 11n + 20p*k
  let grid[2*k + 1] = 0
  let k = k + 1
end
alter @vgrid[pwl] = grid

foreach vc 0.35 0.475 0.6 0.725 0.85
  alter vhold dc = $vc
  op
  if (v(up) gt v(vdd)/2) or (v(dn) gt v(vdd)/2)
    echo "error: pfd pulse on at the operating point, vctrl $vc"
    set failed = 1
  end
  let iup = abs(@n.xpump.xmpu.nsg13_hv_pmos[ids])
  let idn = abs(@n.xpump.xmnd.nsg13_lv_nmos[ids])
  let icp = (iup + idn)/2
  let mism = 100*abs(iup - idn)/icp
  let gmrep = @n.xpump.xmba.nsg13_hv_pmos[gm]
  let gmcomp = @n.xtcc.xm1b.nsg13_hv_pmos[gm]
  set icp = "$&icp"
  if mism > $mismmax
    set mismmax = "$&mism"
  end
  if gmrep > $gmrepmax
    set gmrepmax = "$&gmrep"
  end
  if gmrep < $gmrepmin
    set gmrepmin = "$&gmrep"
  end
  if gmcomp > $gmcompmax
    set gmcompmax = "$&gmcomp"
  end
  if gmcomp < $gmcompmin
    set gmcompmin = "$&gmcomp"
  end
  if $vc = 0.6
    set icpup = "$&iup"
    set icpdn = "$&idn"
    set vmidv = "$&v(vmid)"
  end

* two reference cycles from the settled operating point, net charge over the second
  tran 100p 20n
  let qcycle = 1
  meas tran qcycle integ i(vhold) from=10n to=20n
  if qcycle = 1
    echo "error: net charge measure failed at vctrl $vc"
    set failed = 1
  end
  let spe = abs(qcycle)/$icp
  echo "vctrl $vc: net charge $&qcycle C, phase error $&spe s"
  if spe > $spemax
    set spemax = "$&spe"
  end
  destroy all
end

if $failed = 0
  let x = $spemax*1e12
  echo "static_phase_error_ps = $&x"
  let x = $icpup*1e6
  echo "icp_up_ua = $&x"
  let x = $icpdn*1e6
  echo "icp_dn_ua = $&x"
  echo "pump_mismatch_pct = $mismmax"
  let x = $gmrepmin*1e6
  echo "gm_replica_min_us = $&x"
  let x = $gmrepmax*1e6
  echo "gm_replica_max_us = $&x"
  let x = $gmcompmin*1e6
  echo "gm_comp_min_us = $&x"
  let x = $gmcompmax*1e6
  echo "gm_comp_max_us = $&x"
  echo "vmid_v = $vmidv"
end
.endc
.end
