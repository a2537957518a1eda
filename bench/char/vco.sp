oscillator characterisation: v-to-i current, band weights, band 15 over the trim
.include header.spice
.include cells.spice
.include oscillator.inc
.param trim0_v=0 trim1_v=0 trim2_v=0 trim3_v=0

.control
set num_threads=1
option method=trap

op
let vmid_v = v(vmid)
let vdd_on = v(vdd)
set vdd_level = "$&vdd_on"
echo "char vmid $&vmid_v"

* v-to-i output over the control window at trim 0
dc vctrl 0.3 0.9 0.025
let iu = viu#branch
let vc = v(vctrl)
let k = 0
while k < length(iu)
  let iu_k = iu[k]
  let vc_k = vc[k]
  echo "char iu $&vc_k $&iu_k"
  let k = k + 1
end
alter vctrl dc = 0.6

* band weights as tail current at 0.6 V, trim 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  let level = bit0*$vdd_level
  alter vb0 dc = $&level
  let level = bit1*$vdd_level
  alter vb1 dc = $&level
  let level = bit2*$vdd_level
  alter vb2 dc = $&level
  let level = bit3*$vdd_level
  alter vb3 dc = $&level
  op
  let itail = -vtail#branch
  echo "char tail $code $&itail"
end

* band 15 at 0.6 V over every trim, as the trim search sees it
set f_last = 1e9
alter vb0 dc = $vdd_level
alter vb1 dc = $vdd_level
alter vb2 dc = $vdd_level
alter vb3 dc = $vdd_level
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  let level = bit0*$vdd_level
  alter vt0 dc = $&level
  let level = bit1*$vdd_level
  alter vt1 dc = $&level
  let level = bit2*$vdd_level
  alter vt2 dc = $&level
  let level = bit3*$vdd_level
  alter vt3 dc = $&level

  * up within 1 ns, then four periods of the code below, which runs slower
  let tstop = 1e-9 + 4.5/$f_last
  tran 4p $&tstop 0 4p
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(osc_p)=v(osc_n) rise=1 td=1n
  meas tran t_last when v(osc_p)=v(osc_n) rise=4 td=1n
  if t_first > 0 & t_last > t_first
    let f_run = 3/(t_last - t_first)
    echo "char f $code 15 0.6 $&f_run"
    set f_last = "$&f_run"
  else
    echo "char error no oscillation at trim $code band 15 vctrl 0.6"
  end
  destroy all
end
.endc
.end
