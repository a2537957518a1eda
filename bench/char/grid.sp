oscillator characterisation: ring frequency over band and control voltage at the trim the search picks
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

* the first point is the slowest, and four of its periods bound every later window
set f_low = 0.6e9
foreach band 0 5 10 15
  let bit0 = $band - 2*floor($band/2)
  let bit1 = floor($band/2) - 2*floor($band/4)
  let bit2 = floor($band/4) - 2*floor($band/8)
  let bit3 = floor($band/8)
  let level = bit0*$vdd_level
  alter vb0 dc = $&level
  let level = bit1*$vdd_level
  alter vb1 dc = $&level
  let level = bit2*$vdd_level
  alter vb2 dc = $&level
  let level = bit3*$vdd_level
  alter vb3 dc = $&level
  foreach vc 0.35 0.6 0.85
    alter vctrl dc = $vc

    let tstop = 1e-9 + 4.5/$f_low
    tran 4p $&tstop 0 4p
    let t_first = -1
    let t_last = -1
    meas tran t_first when v(osc_p)=v(osc_n) rise=1 td=1n
    meas tran t_last when v(osc_p)=v(osc_n) rise=4 td=1n
    if t_first > 0 & t_last > t_first
      let f_run = 3/(t_last - t_first)
      echo "char f $band $vc $&f_run"
      if $band = 0
        if $vc = 0.35
          set f_low = "$&f_run"
        end
      end
    else
      echo "char error no oscillation at band $band vctrl $vc"
    end
    destroy all
  end
end
.endc
.end
