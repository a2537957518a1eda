oscillator drift at fixed codes, run once at each end of the temperature range
.include header.spice
.include cells.spice
.include oscillator.inc
.include trim.spice

.control
set num_threads=1
option method=trap

op
let vdd_on = v(vdd)
set vdd_level = "$&vdd_on"

* band 0 at the bottom and band 15 at the top of the window
set bands = ( 0 15 )
set vctrls = ( 0.35 0.85 )
foreach run 1 2
  let band = $bands[$run]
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

  let tstop = 1e-9 + 7e-9*10/(10 + band)
  tran 4p $&tstop 0 4p
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(osc_p)=v(osc_n) rise=1 td=1n
  meas tran t_last when v(osc_p)=v(osc_n) rise=4 td=1n
  if t_first > 0 & t_last > t_first
    let f_run = 3/(t_last - t_first)
    echo "char f $bands[$run] $vctrls[$run] $&f_run"
  else
    echo "char error no oscillation at band $bands[$run] vctrl $vctrls[$run]"
  end
  destroy all
end
.endc
.end
