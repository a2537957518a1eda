* steady supplies, vctrl at 0.6 V with the ac input, coarse filter bypass low
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vctrl vctrl 0 dc 0.6 ac 1
vbypass bypass 0 0
