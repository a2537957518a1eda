pump, filter and tcc at lock, static phase error
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../analog/pump.sp
.include ../analog/filter.sp
.include ../analog/tcc.sp
.param vdd=1.2 vcc=2.5
.options method=trap

.param vmid=0.6 tref=10n tpulse=300p
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* bias neighbour: 20 uA copies from vcc, vmid with its 3 kohm source
ipump vcc ibp 20u
itcc vcc ibt 20u
vmid vmidsrc 0 {vmid}
rmid vmidsrc vmid 3k

* locked pfd: up and dn pulse together each cycle, complementary pairs through kit buffers
vupin upin 0 pulse(0 {vdd} 1n 40p 40p {tpulse} {tref})
vupbin upbin 0 pulse({vdd} 0 1n 40p 40p {tpulse} {tref})
vdnin dnin 0 pulse(0 {vdd} 1n 40p 40p {tpulse} {tref})
vdnbin dnbin 0 pulse({vdd} 0 1n 40p 40p {tpulse} {tref})
xbup up upin vdd 0 sg13g2_buf_2
xbupb upb upbin vdd 0 sg13g2_buf_2
xbdn dn dnin vdd 0 sg13g2_buf_2
xbdnb dnb dnbin vdd 0 sg13g2_buf_2

* control pins from kit buffers
venin enin 0 {vdd}
vprein prein 0 0
xben pump_en enin vdd 0 sg13g2_buf_2
xbpre preset prein vdd 0 sg13g2_buf_2

* vctrl held by a source, so its current is the net charge of the three blocks
vhold vctrl 0 0.6
xpump up upb dn dnb pump_en vctrl ibp vdd vcc 0 pump
xfilter vctrl cz vmid preset vdd 0 filter
xtcc vctrl cz vmid preset ibt vdd vcc 0 tcc

* separate tcc for g and clip, its cz held at vmid
itccg vcc ibg 20u
vctrlg vctrlg 0 dc {vmid} ac 1 pwl(0 {vmid} 5n {vmid} 6n {vmid+0.115})
vczg czg 0 {vmid}
xtccg vctrlg czg vmid preset ibg vdd vcc 0 tcc

.control
set num_threads=1
set failed = 0
set spemax = 0
set mismmax = 0
set gmrepmin = 1
set gmrepmax = 0
set gmcompmin = 1
set gmcompmax = 0

* compensator g at vmid from the small-signal ratio at 1 mhz, inside the band of h(s)
ac lin 1 1meg 1meg
let gcomp = abs(i(vczg)/(v(xtccg.fast) - v(xtccg.slow)))
set gcomp = "$&gcomp"
destroy all

foreach vc 0.35 0.475 0.6 0.725 0.85
  alter vhold dc = $vc
  op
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
  end

* three reference cycles from the settled operating point, net charge over the last
* the vmid run goes on until the clip test of xtccg has fallen through 100 mV
  if $vc = 0.6
    tran 50p 150n
  else
    tran 50p 30n
  end
  let qcycle = 1
  meas tran qcycle integ i(vhold) from=20n to=30n
  if qcycle = 1
    echo "error: net charge measure failed at vctrl $vc"
    set failed = 1
  end
  let spe = abs(qcycle)/$icp
  echo "vctrl $vc: net charge $&qcycle C, phase error $&spe s"
  if spe > $spemax
    set spemax = "$&spe"
  end
  if $vc = 0.6
    let tclip = -1
    let vdg = v(xtccg.fast) - v(xtccg.slow)
    meas tran tclip when vdg=0.1 fall=1
    if tclip < 0
      echo "error: clip measure failed"
      set failed = 1
    end
    let iclip = 0
    meas tran iclip find i(vczg) at=tclip
    set iclip = "$&iclip"
  end
  destroy all
end

if $failed = 0
  let x = $spemax*1e12
  echo "static_phase_error_ps = $&x"
  let x = $gmrepmin*1e6
  echo "gm_replica_min_us = $&x"
  let x = $gmrepmax*1e6
  echo "gm_replica_max_us = $&x"
  let x = $gmcompmin*1e6
  echo "gm_comp_min_us = $&x"
  let x = $gmcompmax*1e6
  echo "gm_comp_max_us = $&x"
  let x = $gcomp*1e3
  echo "comp_g_ms = $&x"
  let x = abs($iclip)*1e6
  echo "comp_clip_ua = $&x"
  let x = $icpup*1e6
  echo "icp_up_ua = $&x"
  let x = $icpdn*1e6
  echo "icp_dn_ua = $&x"
  echo "pump_mismatch_pct = $mismmax"
end
.endc
.end
