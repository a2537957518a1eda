vco oscillator bench, tuning curves of vi, bandbank and ring
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../analog/vi.sp
.include ../analog/bandbank.sp
.include ../analog/ring.sp
.param vdd=1.2 vcc=2.5

* supplies, the bias stand-ins and the loads have their own sources
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vbias vbias 0 {vcc}
vload vload 0 {vcc}

* bias block stand-in, 20 uA pins and vmid behind 3 kohm
ivi vbias i_vi 20u
iring vbias i_ring 20u
vmid0 vmid0 0 0.6
rmid vmid0 vmid 3k

* control voltage and band bits, set from the loop below
vctrl vctrl 0 0.6
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

xvi vctrl vmid i_vi iu vcc 0 vi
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

* a tiny shunt on every node, without it the cold corner falls back to source stepping
.option rshunt=1e12

.control
set num_threads=1
option method=trap
set resplot = $curplot

op
let vdd_on = v(vdd)
set vdd_on = "$&vdd_on"
setplot $resplot
destroy all

* vctrl points of the curves, 0.35 and 0.85 give the figures
let vlist = vector(3)
let vlist[0] = 0.35
let vlist[1] = 0.6
let vlist[2] = 0.85
let nv = 3
let freq = vector(48)
let power = vector(48)
let vce_max = 0
let runs_ok = 0
echo "band vctrl_v f_ghz p_mw" > vco_table.txt

let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let v0 = bit0*$vdd_on
  let v1 = bit1*$vdd_on
  let v2 = bit2*$vdd_on
  let v3 = bit3*$vdd_on
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  let k = 0
  while k < nv
    * the mid point only on every fifth band keeps the bench short
    let run_it = 1
    if k = 1
      if code - 5*floor(code/5) > 0
        let run_it = 0
      end
    end
    if run_it = 1
      let vc = vlist[k]
      alter vctrl dc = $&vc
      * the ring is up within 1 ns, and the window holds four periods at 1 GHz per 10 units
      let tmeas = 1e-9
      let tstop = tmeas + 4.4e-9*10/(10 + code)
      tran 4p $&tstop 0 4p

      * period over three cycles after start-up
      let t_first = -1
      let t_last = -1
      meas tran t_first when v(osc_p)=v(osc_n) rise=1 td=$&tmeas
      meas tran t_last when v(osc_p)=v(osc_n) rise=4 td=$&tmeas
      let f_run = 0
      if t_first > 0
        if t_last > t_first
          let f_run = 3/(t_last - t_first)
          let runs_ok = runs_ok + 1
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
      let idx = code*nv + k
      let freq[idx] = $f_run
      let power[idx] = $p_run
      let vce_max = max(vce_max, $vq)
      let f_ghz = freq[idx]/1e9
      let p_mw = power[idx]*1e3
      echo "$&code $&vc $&f_ghz $&p_mw" >> vco_table.txt
    end
    let k = k + 1
  end
  let code = code + 1
end

* figures
let f_low_ghz = freq[0]/1e9
* a ring that did not run at band 0 must not pass the range_low limit
if freq[0] = 0
  let f_low_ghz = 99
end
let f_high_ghz = freq[15*nv + nv - 1]/1e9
let overlap_pct = 1e9
let code = 0
while code < 15
  let f_top = freq[code*nv + nv - 1]
  let f_next_top = freq[(code + 1)*nv + nv - 1]
  let f_next_bottom = freq[(code + 1)*nv]
  let ov = -100
  if f_next_top > f_top
    if f_next_bottom > 0
      let ov = (f_top - f_next_bottom)/f_next_bottom*100
    end
  end
  let overlap_pct = min(overlap_pct, ov)
  let code = code + 1
end
let hbt_vce_max_v = vce_max
echo "runs_ok = $&runs_ok"
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_pct = $&overlap_pct"
echo "hbt_vce_max_v = $&hbt_vce_max_v"
.endc
.end
