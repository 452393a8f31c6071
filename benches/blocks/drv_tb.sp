drv dev bench: pad driver at 3.2 GHz and 1.6 GHz into 100 ohm differential plus 1 pF a side
* Each driver is fed like the cmlbuf that drives it: a CML source, top at {vdd25}, 0.35 V
* single-ended swing, 40 ps edges, behind 200 ohm (the cmlbuf's load resistor). IB: the 50 uA
* that bias sinks. Pads: 100 ohm differential (the receiver) plus 1 pF to VSS on each pad
* (package estimate). Driver a runs at 3.2 GHz, driver b at 1.6 GHz, each on its own VDD25 source.
* Figures over whole cycles from 5 ns: swing (peak-to-peak of PADP - PADN), duty from the zero
* crossings of PADP - PADN, 20-80 % rise of PADP - PADN, mean VDD25 current.

V25a vdd25a 0 dc {vdd25}
V25b vdd25b 0 dc {vdd25}

* 3.2 GHz: period 312.5 ps
Vipa sipa 0 pulse({vdd25} {vdd25-0.35} 0 40p 40p 116.25p 312.5p)
Vina sina 0 pulse({vdd25-0.35} {vdd25} 0 40p 40p 116.25p 312.5p)
Rsipa sipa ipa 200
Rsina sina ina 200
Iiba iba 0 50u
xdrva vdd25a 0 ipa ina padpa padna iba drv
Rla padpa padna 100
Cpa padpa 0 1p
Cna padna 0 1p

* 1.6 GHz: period 625 ps
Vipb sipb 0 pulse({vdd25} {vdd25-0.35} 0 40p 40p 272.5p 625p)
Vinb sinb 0 pulse({vdd25-0.35} {vdd25} 0 40p 40p 272.5p 625p)
Rsipb sipb ipb 200
Rsinb sinb inb 200
Iibb ibb 0 50u
xdrvb vdd25b 0 ipb inb padpb padnb ibb drv
Rlb padpb padnb 100
Cpb padpb 0 1p
Cnb padnb 0 1p

.control
set num_threads=1
tran 6.25p 8n 0 6.25p
let vda = v(padpa) - v(padna)
let vdb = v(padpb) - v(padnb)
let idda = -i(V25a)
let iddb = -i(V25b)

* ---- 3.2 GHz ----
meas tran ra1 when vda=0 rise=1 td=5n
meas tran ra5 when vda=0 rise=5 td=5n
set tra1 = $&ra1
meas tran fa1 when vda=0 fall=1 td=$tra1
meas tran fa2 when vda=0 fall=2 td=$tra1
meas tran fa3 when vda=0 fall=3 td=$tra1
meas tran fa4 when vda=0 fall=4 td=$tra1
meas tran ra2 when vda=0 rise=2 td=5n
meas tran ra3 when vda=0 rise=3 td=5n
meas tran ra4 when vda=0 rise=4 td=5n
set tra5 = $&ra5
meas tran vmaxa max vda from=$tra1 to=$tra5
meas tran vmina min vda from=$tra1 to=$tra5
meas tran iavga avg idda from=$tra1 to=$tra5
let swing_mvppd = 1e3*(vmaxa - vmina)
let duty_pct = 100*((fa1-ra1)+(fa2-ra2)+(fa3-ra3)+(fa4-ra4))/(ra5-ra1)
let freq_ghz = 4/(ra5-ra1)/1e9
let lo20 = vmina + 0.2*(vmaxa-vmina)
let hi80 = vmina + 0.8*(vmaxa-vmina)
set lo20a = $&lo20
set hi80a = $&hi80
set tfa1 = $&fa1
meas tran t20a when vda=$lo20a rise=1 td=$tfa1
meas tran t80a when vda=$hi80a rise=1 td=$tfa1
meas tran t80fa when vda=$hi80a fall=1 td=$tra1
meas tran t20fa when vda=$lo20a fall=1 td=$tra1
let rise_ps = 1e12*(t80a - t20a)
let fall_ps = 1e12*(t20fa - t80fa)
let idd25_ma = 1e3*iavga
echo "freq_ghz = $&freq_ghz"
echo "swing_mvppd = $&swing_mvppd"
echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "idd25_ma = $&idd25_ma"

* ---- 1.6 GHz ----
meas tran rb1 when vdb=0 rise=1 td=5n
meas tran rb3 when vdb=0 rise=3 td=5n
set trb1 = $&rb1
meas tran fb1 when vdb=0 fall=1 td=$trb1
meas tran fb2 when vdb=0 fall=2 td=$trb1
meas tran rb2 when vdb=0 rise=2 td=5n
set trb3 = $&rb3
meas tran vmaxb max vdb from=$trb1 to=$trb3
meas tran vminb min vdb from=$trb1 to=$trb3
meas tran iavgb avg iddb from=$trb1 to=$trb3
let swing_1g6_mvppd = 1e3*(vmaxb - vminb)
let duty_1g6_pct = 100*((fb1-rb1)+(fb2-rb2))/(rb3-rb1)
let freq_1g6_ghz = 2/(rb3-rb1)/1e9
let lo20b = vminb + 0.2*(vmaxb-vminb)
let hi80b = vminb + 0.8*(vmaxb-vminb)
set lo20b = $&lo20b
set hi80b = $&hi80b
set tfb1 = $&fb1
meas tran t20b when vdb=$lo20b rise=1 td=$tfb1
meas tran t80b when vdb=$hi80b rise=1 td=$tfb1
let rise_1g6_ps = 1e12*(t80b - t20b)
let idd25_1g6_ma = 1e3*iavgb
echo "freq_1g6_ghz = $&freq_1g6_ghz"
echo "swing_1g6_mvppd = $&swing_1g6_mvppd"
echo "duty_1g6_pct = $&duty_1g6_pct"
echo "rise_1g6_ps = $&rise_1g6_ps"
echo "idd25_1g6_ma = $&idd25_1g6_ma"

* ---- DC points (3.2 GHz driver at the last time point) ----
let vcm_pad_v = (v(padpa)[length(vda)-1] + v(padna)[length(vda)-1])/2
let ve_v = v(xdrva.e)[length(vda)-1]
let vbt_v = v(xdrva.bt)[length(vda)-1]
let vib_v = v(iba)[length(vda)-1]
echo "vcm_pad_v = $&vcm_pad_v"
echo "ve_v = $&ve_v"
echo "vbt_v = $&vbt_v"
echo "vib_v = $&vib_v"
.endc
.end
