double injection against a loop gain known in closed form
* an amplifier of 60 dB with its pole at 1 kHz, 50 kOhm of output resistance and a 2 pF gate
* load; broken between its output (driver) and the load, T = A / (1 + s rs cl) with 1 GOhm
* of leak beside cl
.param ac_voltage=1 ac_current=0
g1 p 0 b 0 1m
r1 p 0 1meg
c1 p 0 159.155p
e1 e 0 p 0 1
rs e a 50k
vprobe a b dc 0 ac {ac_voltage}
iinject 0 b dc 0 ac {ac_current}
cl b 0 2p
rl b 0 1g

.control
set num_threads=1
ac dec 40 10 100meg
let tv = -v(a)/v(b)
wrdata loop_pm.v.txt tv
alter vprobe acmag=0
alter iinject acmag=1
ac dec 40 10 100meg
let ti = -i(vprobe)/(i(vprobe) + 1)
wrdata loop_pm.i.txt ti
.endc
.end
