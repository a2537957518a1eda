oscillator characterisation: v-to-i current, trim and band weights, ring frequency
.include header.spice
.include cells.spice
.include oscillator.inc

.control
set num_threads=1
option method=trap
set failed = 0

op
let vmid_v = v(vmid)
let vdd_on = v(vdd)
set vdd_level = "$&vdd_on"
echo "char vmid $&vmid_v"

* v-to-i output over the control window at trim 0
foreach vc 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90
  alter vctrl dc = $vc
  op
  let iu = viu#branch
  echo "char iu $vc $&iu"
end

* trim weights at 0.6 V
alter vctrl dc = 0.6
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
  op
  let iu = viu#branch
  echo "char trim $code $&iu"
end
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0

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

* frequency points: trim, band and control voltage of each run
set trims = ( 0 0 0 0 0 0 0 0 0 0 0 0 4 8 12 15 15 15 )
set bands = ( 0 0 0 5 5 5 10 10 10 15 15 15 15 15 15 15 0 15 )
set vctrls = ( 0.35 0.6 0.85 0.35 0.6 0.85 0.35 0.6 0.85 0.35 0.6 0.85 0.6 0.6 0.6 0.6 0.35 0.85 )
foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let trim = $trims[$run]
  let band = $bands[$run]
  let bit0 = trim - 2*floor(trim/2)
  let bit1 = floor(trim/2) - 2*floor(trim/4)
  let bit2 = floor(trim/4) - 2*floor(trim/8)
  let bit3 = floor(trim/8)
  let level = bit0*$vdd_level
  alter vt0 dc = $&level
  let level = bit1*$vdd_level
  alter vt1 dc = $&level
  let level = bit2*$vdd_level
  alter vt2 dc = $&level
  let level = bit3*$vdd_level
  alter vt3 dc = $&level
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  let level = bit0*$vdd_level
  alter vb0 dc = $&level
  let level = bit1*$vdd_level
  alter vb1 dc = $&level
  let level = bit2*$vdd_level
  alter vb2 dc = $&level
  let level = bit3*$vdd_level
  alter vb3 dc = $&level
  alter vctrl dc = $vctrls[$run]

  * up within 1 ns, then four periods down to 0.6 GHz at band 0
  let tstop = 1e-9 + 7e-9*10/(10 + band)
  tran 4p $&tstop 0 4p
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(osc_p)=v(osc_n) rise=1 td=1n
  meas tran t_last when v(osc_p)=v(osc_n) rise=4 td=1n
  if t_first > 0 & t_last > t_first
    let f_run = 3/(t_last - t_first)
    echo "char f $trims[$run] $bands[$run] $vctrls[$run] $&f_run"
  else
    echo "char error no oscillation at trim $trims[$run] band $bands[$run] vctrl $vctrls[$run]"
  end
  destroy all
end
.endc
.end
