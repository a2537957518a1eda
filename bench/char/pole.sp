tuning path pole: ac from vctrl to one stage tail at V_mid, at the trim the search picks
.include header.spice
.include cells.spice
.include oscillator.inc
.include trim.spice

.control
set num_threads=1
option method=trap

op
let vmid_v = v(vmid)
let vdd_on = v(vdd)
set vdd_level = "$&vdd_on"
alter vctrl dc = $&vmid_v
echo "char vmid $&vmid_v"

set wr_singlescale
set wr_vecnames
option numdgt=12
foreach band 0 7 15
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

  * the ring sits at its balanced operating point, so far above the pole the response carries the ring's
  * own unstable poles and only the part below 45 degrees of lag is fitted
  ac dec 20 100k 10g
  let in_re = real(v(vctrl))
  let in_im = imag(v(vctrl))
  let tail_re = real(i(vtail))
  let tail_im = imag(i(vtail))
  let gate_re = real(v(iu))
  let gate_im = imag(v(iu))
  wrdata pole_$band in_re in_im tail_re tail_im gate_re gate_im
  echo "char pole $band"
  destroy all
end
.endc
.end
