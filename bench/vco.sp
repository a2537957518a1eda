vco oscillator bench, trim search and tuning curves of bias, vi, bandbank and ring
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../analog/bias.sp
.include ../analog/vi.sp
.include ../analog/bandbank.sp
.include ../analog/ring.sp
.param vdd=1.2 vcc=2.5

* supplies, the loads have their own source
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vload vload 0 {vcc}

* bias block, every pin left out loaded by the reference device of its block
xbias vmid i_vi i_ring i_div2 i_div23a i_div23b i_div23c i_lvl i_pump i_tcc i_outbuf i_retime i_spare
+ vdd vcc 0 bias
xld_div2 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xld_div23a i_div23a i_div23a 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xld_div23b i_div23b i_div23b 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xld_div23c i_div23c i_div23c 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xld_lvl i_lvl i_lvl 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xld_pump i_pump i_pump 0 0 sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xld_tcc i_tcc i_tcc 0 0 sg13_lv_nmos w=32u l=8u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
xld_outbuf i_outbuf i_outbuf 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xld_retime i_retime i_retime 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xld_spare i_spare i_spare 0 0 sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
cw_vmid vmid 0 20f
cw_iu iu 0 10f

* control voltage, band and trim bits, set from the loop below
vctrl vctrl 0 0.6
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

xvi vctrl vmid i_vi t0 t1 t2 t3 iu vdd vcc 0 vi
xbank iu b0 b1 b2 b3 tail1 tail2 tail3 tailr vdd vcc 0 bandbank
xring tail1 tail2 tail3 tailr i_ring osc_p osc_n vcc 0 ring

* each output sees 30 fF and one base of a cml pair with a 1 mA tail
cl_p osc_p 0 30f
cl_n osc_n 0 30f
xql_p vload osc_p load_e 0 npn13G2 Nx=1
xql_n vload osc_n load_e 0 npn13G2 Nx=1
il load_e 0 1m

* start kick, one short current pulse into an output
ikick osc_p 0 pulse(0 300u 20p 20p 20p 100p)

* a shunt of 100 pS on every node, without it the operating point with the bias block
* fails at -40 C (at 1 TOhm too)
.option rshunt=1e10

.control
set num_threads=1
option method=trap
set resplot = $curplot

* corner supply and the bias block's own vmid
op
let vdd_on = v(vdd)
let vmid_on = v(vmid)
set vdd_on = "$&vdd_on"
set vmid_on = "$&vmid_on"
setplot $resplot
destroy all
let vdd_on = $vdd_on
let vmid_on = $vmid_on

* run plan
* runs 0 to 3 are the trim search at band 15 and vmid, run 4 the neighbouring trim,
* runs 5 to 52 the curves at the picked trim (36 of them run), runs 53 to 58 band 0 at 0.35 V
* and band 15 at vmid and 0.85 V at -40 and 125 C
let nsearch = 4
let ncurve = 48
let first_curve = 5
let first_drift = first_curve + ncurve
let nrun = first_drift + 6
let count = vector(16)
let counted = vector(16)
let freq = vector(48)
let power = vector(48)
let fdrift = vector(6)
let vce_max = 0
let vce_drift = 0
let runs_ok = 0
let trim = 0
let trial = 0
let picked = 0
let neighbour = 0
echo "trim band vctrl_v f_ghz p_mw" > vco_table.txt

let run = 0
while run < nrun
  let skip = 0
  let tcode = 0
  let band = 15
  let vc = vmid_on
  let tsim = 0
  if run < nsearch
    let trial = trim + 2^(3 - run)
    let tcode = trial
  end
  if run = nsearch
    let tcode = neighbour
  end
  if run >= first_curve
    let tcode = picked
    let idx = run - first_curve
    let band = floor(idx/3)
    let k = idx - 3*band
    let vc = 0.35 + 0.25*k
    if k = 1
      let vc = vmid_on
      if band - 5*floor(band/5) > 0
        let skip = 1
      end
    end
  end
  if run >= first_drift
    let j = run - first_drift
    let m = j - 3*floor(j/3)
    let band = 15*min(m, 1)
    let vc = 0.35 + 0.25*m
    if m = 1
      let vc = vmid_on
    end
    let tsim = -40 + 165*floor(j/3)
    let skip = 0
    option temp=$&tsim
  end

  * the mid point only on every fifth band keeps the bench short
  if skip = 0
    * band and trim bits
    let v0 = (band - 2*floor(band/2))*vdd_on
    let v1 = (floor(band/2) - 2*floor(band/4))*vdd_on
    let v2 = (floor(band/4) - 2*floor(band/8))*vdd_on
    let v3 = floor(band/8)*vdd_on
    alter vb0 dc = $&v0
    alter vb1 dc = $&v1
    alter vb2 dc = $&v2
    alter vb3 dc = $&v3
    let v0 = (tcode - 2*floor(tcode/2))*vdd_on
    let v1 = (floor(tcode/2) - 2*floor(tcode/4))*vdd_on
    let v2 = (floor(tcode/4) - 2*floor(tcode/8))*vdd_on
    let v3 = floor(tcode/8)*vdd_on
    alter vt0 dc = $&v0
    alter vt1 dc = $&v1
    alter vt2 dc = $&v2
    alter vt3 dc = $&v3
    alter vctrl dc = $&vc

    * the ring is up within 1 ns, and the window holds three periods down to 1 GHz
    * (or 2 GHz at band 15 once the trim is picked)
    let tmeas = 1e-9
    let tstop = tmeas + 3.6e-9
    if run > nsearch
      let tstop = tmeas + 3.6e-9*12/(12 + band)
    end
    tran 4p $&tstop 0 4p

    let t_first = -1
    let t_last = -1
    meas tran t_first when v(osc_p)=v(osc_n) rise=1 td=$&tmeas
    meas tran t_last when v(osc_p)=v(osc_n) rise=4 td=$&tmeas
    let f_run = 0
    if t_first > 0
      if t_last > t_first
        let f_run = 3/(t_last - t_first)
      end
    end
    let p_run = -mean(i(vcc))*v(vcc)[0]

    * collector-emitter voltage of every ring hbt
    let vq = vecmax(v(xring.c1a)-v(tail1))
    let vq = max(vq, vecmax(v(xring.c1b)-v(tail1)))
    let vq = max(vq, vecmax(v(xring.c2a)-v(tail2)))
    let vq = max(vq, vecmax(v(xring.c2b)-v(tail2)))
    let vq = max(vq, vecmax(v(xring.c3a)-v(tail3)))
    let vq = max(vq, vecmax(v(xring.c3b)-v(tail3)))
    let vq = max(vq, vecmax(v(xring.on1)-v(xring.c1a)))
    let vq = max(vq, vecmax(v(xring.op1)-v(xring.c1b)))
    let vq = max(vq, vecmax(v(xring.on2)-v(xring.c2a)))
    let vq = max(vq, vecmax(v(xring.op2)-v(xring.c2b)))
    let vq = max(vq, vecmax(v(osc_n)-v(xring.c3a)))
    let vq = max(vq, vecmax(v(osc_p)-v(xring.c3b)))
    let vq = max(vq, vecmax(v(vcc)-v(xring.fp1)))
    let vq = max(vq, vecmax(v(vcc)-v(xring.fn1)))
    let vq = max(vq, vecmax(v(vcc)-v(xring.fp2)))
    let vq = max(vq, vecmax(v(vcc)-v(xring.fn2)))
    let vq = max(vq, vecmax(v(vcc)-v(xring.fp3)))
    let vq = max(vq, vecmax(v(vcc)-v(xring.fn3)))
    let vq = max(vq, vecmax(v(xring.vrep)-v(xring.rcm)))
    let vq = max(vq, vecmax(v(xring.rcm)-v(tailr)))
    set f_run = "$&f_run"
    set p_run = "$&p_run"
    set vq = "$&vq"
    setplot $resplot
    destroy all
    let f_run = $f_run
    if f_run > 0
      let runs_ok = runs_ok + 1
    end

    * count of the divided clock over 16 reference cycles at n = 16
    if run < nsearch
      let count[tcode] = floor(f_run*160e-9/16)
      let counted[tcode] = 1
      if count[tcode] < 32
        let trim = trial
      end
      let c_run = count[tcode]
      echo "search step, trim $&tcode count $&c_run"
    end
    if run = nsearch
      let count[tcode] = floor(f_run*160e-9/16)
      let f_neighbour = f_run
    end

    * the counted code nearest 32, ties to the lower code
    if run = nsearch - 1
      let best = 99
      let code = 0
      while code < 16
        if counted[code] = 1
          if abs(count[code] - 32) < best
            let best = abs(count[code] - 32)
            let picked = code
          end
        end
        let code = code + 1
      end
      let neighbour = picked + 1
      if picked = 15
        let neighbour = 14
      end
    end

    if run >= first_curve
      if run < first_drift
        let idx = run - first_curve
        let freq[idx] = f_run
        let power[idx] = $p_run
        let vce_max = max(vce_max, $vq)
        let f_ghz = f_run/1e9
        let p_mw = power[idx]*1e3
        echo "$&picked $&band $&vc $&f_ghz $&p_mw" >> vco_table.txt
      end
    end
    if run >= first_drift
      let fdrift[run - first_drift] = f_run
      let vce_drift = max(vce_drift, $vq)
    end
  end
  let run = run + 1
end

* figures at the picked trim
let f_low_ghz = freq[0]/1e9
let f_mid_ghz = freq[15*3 + 1]/1e9
let f_high_ghz = freq[15*3 + 2]/1e9
* a ring that did not run at either end must fail its row
if freq[0] = 0
  let f_low_ghz = 99
end
let overlap_pct = 1e9
let band = 0
while band < 15
  let f_top = freq[band*3 + 2]
  let f_next_top = freq[(band + 1)*3 + 2]
  let f_next_bottom = freq[(band + 1)*3]
  let ov = -100
  if f_next_top > f_top
    if f_next_bottom > 0
      let ov = (f_top - f_next_bottom)/f_next_bottom*100
    end
  end
  let overlap_pct = min(overlap_pct, ov)
  let band = band + 1
end
let hbt_vce_max_v = vce_max
let trim_count = count[picked]

* drift at fixed codes, the span over -40 C, the corner and 125 C
let flo_min = min(freq[0], min(fdrift[0], fdrift[3]))
let flo_max = max(freq[0], max(fdrift[0], fdrift[3]))
let fmid_min = min(freq[46], min(fdrift[1], fdrift[4]))
let fmid_max = max(freq[46], max(fdrift[1], fdrift[4]))
let fhi_min = min(freq[47], min(fdrift[2], fdrift[5]))
let fhi_max = max(freq[47], max(fdrift[2], fdrift[5]))
let drift_low_pct = 99
let drift_high_pct = 99
if flo_min > 0
  let drift_low_pct = (flo_max/flo_min - 1)*100
end
if fhi_min > 0
  let drift_high_pct = (fhi_max/fhi_min - 1)*100
end

* search error
* the lower of two neighbouring trims is scanned across the count of 32 with the measured
* step, and the extremes that the nearest-count rule can keep are the bounds of band 15 at vmid
let f_pick = freq[46]
let step = 1
if f_pick > 0
  if f_neighbour > 0
    let step = max(f_neighbour/f_pick, f_pick/f_neighbour)
  end
end
let f_search_min = f_pick
let f_search_max = f_pick
let x = 3.2e9/step
while x < 3.2e9
  let count_low = floor(x*10e-9)
  let count_high = floor(x*step*10e-9)
  let f_kept = x*step
  if abs(count_low - 32) <= abs(count_high - 32)
    let f_kept = x
  end
  let f_search_min = min(f_search_min, f_kept)
  let f_search_max = max(f_search_max, f_kept)
  let x = x + 2e6
end
* margins after the search and the drift
* the trim may be picked at one temperature and the ends used at another, so each end is
* scaled by the search bound over band 15 at vmid at the temperature least in its favour
let margin_low_pct = -99
let margin_high_pct = -99
if step > 1
  if fmid_min > 0
    let margin_low_pct = (1.6e9/(f_search_max*flo_max/fmid_min) - 1)*100
    let margin_high_pct = (f_search_min*fhi_min/fmid_max/3.0e9 - 1)*100
  end
end
let search_min_ghz = f_search_min/1e9
let search_max_ghz = f_search_max/1e9
let f_low_cold_ghz = fdrift[0]/1e9
let f_low_hot_ghz = fdrift[3]/1e9
let f_mid_cold_ghz = fdrift[1]/1e9
let f_mid_hot_ghz = fdrift[4]/1e9
let f_high_cold_ghz = fdrift[2]/1e9
let f_high_hot_ghz = fdrift[5]/1e9
let step_pct = (step - 1)*100

echo "runs_ok = $&runs_ok"
echo "vmid_v = $&vmid_on"
echo "trim = $&picked"
echo "trim_count = $&trim_count"
echo "trim_step_pct = $&step_pct"
echo "f_low_ghz = $&f_low_ghz"
echo "f_mid_ghz = $&f_mid_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_pct = $&overlap_pct"
echo "hbt_vce_max_v = $&hbt_vce_max_v"
echo "hbt_vce_drift_max_v = $&vce_drift"
echo "f_low_cold_ghz = $&f_low_cold_ghz"
echo "f_low_hot_ghz = $&f_low_hot_ghz"
echo "f_mid_cold_ghz = $&f_mid_cold_ghz"
echo "f_mid_hot_ghz = $&f_mid_hot_ghz"
echo "f_high_cold_ghz = $&f_high_cold_ghz"
echo "f_high_hot_ghz = $&f_high_hot_ghz"
echo "drift_low_pct = $&drift_low_pct"
echo "drift_high_pct = $&drift_high_pct"
echo "search_min_ghz = $&search_min_ghz"
echo "search_max_ghz = $&search_max_ghz"
echo "margin_low_pct = $&margin_low_pct"
echo "margin_high_pct = $&margin_high_pct"
.endc
.end
