coarse current share: v-to-i output over vctrl, down to where the fine current cuts off
.include header.spice
.include cells.spice
.include tuning.inc
.include trim.spice

* bank diode as the load, its tails held at 1 V
vtails tails 0 1
xbank iu 0 0 0 0 tails tails tails tails vdd vcc 0 bandbank

.option rshunt=1e9

.control
set num_threads=1
option method=trap

op
let vmid_v = v(vmid)
echo "char vmid $&vmid_v"

dc vctrl 0 0.9 0.025
let iu = viu#branch
let vc = v(vctrl)
let k = 0
while k < length(iu)
  let iu_k = iu[k]
  let vc_k = vc[k]
  echo "char share $&vc_k $&iu_k"
  let k = k + 1
end
.endc
.end
