tx_drv: output resistance, odt, edges and post-tap steps
.param vdd=0.7 vddq=0.7 rs=1 cs=1 cw=0.15f
vddi vddi 0 {vdd}
vddb vddb 0 {vdd}
vqi vqi 0 {vddq}
vqd vqd 0 {vddq}

* controls, cmos levels
voe oe 0 {vdd}
vodt odt 0 0
vf0 ffe0 0 0
vf1 ffe1 0 0

* main and post through the cml2cmos output stage, 15 ps source edges
* bits: 8 zeros, 8 ones, 8 zeros, then 32 prbs7 bits (16 ones) from 1814 ps
* post carries the inverted bit one ui later
vbm bm0 0 pwl(0.00p 1 663.93p 1 678.93p 0 1235.36p 0 1250.36p 1 1806.79p 1 1821.79p 0 1878.21p 0 1893.21p 1 2021.07p 1 2036.07p 0 2092.50p 0 2107.50p 1 2306.79p 1 2321.79p 0 2378.21p 0 2393.21p 1 2449.64p 1 2464.64p 0 2592.50p 0 2607.50p 1 2735.36p 1 2750.36p 0 2949.64p 0 2964.64p 1 3021.07p 1 3036.07p 0 3092.50p 0 3107.50p 1 3163.93p 1 3178.93p 0 3235.36p 0 3250.36p 1 3378.21p 1 3393.21p 0 3735.36p 0 3750.36p 1 3806.79p 1 3821.79p 0 3878.21p 0 3893.21p 1)
vbp bp0 0 pwl(0.00p 0 735.36p 0 750.36p 1 1306.79p 1 1321.79p 0 1878.21p 0 1893.21p 1 1949.64p 1 1964.64p 0 2092.50p 0 2107.50p 1 2163.93p 1 2178.93p 0 2378.21p 0 2393.21p 1 2449.64p 1 2464.64p 0 2521.07p 0 2536.07p 1 2663.93p 1 2678.93p 0 2806.79p 0 2821.79p 1 3021.07p 1 3036.07p 0 3092.50p 0 3107.50p 1 3163.93p 1 3178.93p 0 3235.36p 0 3250.36p 1 3306.79p 1 3321.79p 0 3449.64p 0 3464.64p 1 3806.79p 1 3821.79p 0 3878.21p 0 3893.21p 1 3949.64p 1 3964.64p 0)
* each through 100 ohm, a source resistance below the converter's own inverters' (the ideal source on
* the gates alone stopped the transient at ss 110 C and at x2); about 0.1 ps with the gates
emm bms bmo bm0 0 {vdd}
vmo bmo 0 0
rsm bms bm 100
epp bps 0 bp0 0 {vdd}
rsp bps bp 100
Nm1 main bm vddb vddb pmos_lvt nfin=4 nf=1
Nm2 main bm 0 0 nmos_lvt nfin=3 nf=1
Np1 post bp vddb vddb pmos_lvt nfin=4 nf=1
Np2 post bp 0 0 nmos_lvt nfin=3 nf=1

xdrv main post ffe0 ffe1 oe odt pad vddi vqi 0 tx_drv
xpad pad 0 pad
* ctle input device as the receiver's load on the pad
Nct vddb pad ctls 0 nmos_lvt nfin=8 nf=1
ict ctls 0 50u

* short 45 ohm line to the dram pin: 60 ohm to vddq, 200 fF
t1 pad 0 far 0 z0=45 td=20p
rtq far vqd 60
rts far 0 1e9
cfar far 0 200f

cw1 main 0 {cw*cs}
cw2 post 0 {cw*cs}
cw3 pad 0 {cw*cs}


.control
op
let vq = v(vqi)
set vqs = "$&vq"
* the controls are cmos levels on the run's vdd, as the logic drives them
let vd = v(vddi)
set vds = "$&vd"
let vlo0 = v(pad)
let rdown = 60*vlo0/(vq - vlo0)
echo "rdown_ohm = $&rdown"
alter vmo dc=-0.8
alter rtq 1e9
alter rts 60
op
let vh = v(pad)
let rup = 60*(v(vqi) - vh)/vh
echo "rup_ohm = $&rup"
alter voe dc=0
alter vodt dc=$vds
alter rts 40
op
let vo = v(pad)
let rodt = 40*(v(vqi) - vo)/vo
echo "rodt_ohm = $&rodt"
alter vodt dc=0
alter rts 1e9
alter rtq 60
op
let leak = -i(vqi)*1e6
echo "hiz_leak_ua = $&leak"
alter voe dc=$vds
alter vmo dc=0
tran 1p 4.1n
meas tran vl find v(pad) at=600p
meas tran vh find v(pad) at=1230p
meas tran fl find v(far) at=600p
meas tran fh find v(far) at=1230p
set fls = "$&fl"
set fhs = "$&fh"
let sw = vh - vl
let v20 = vl + 0.2*sw
let v80 = vl + 0.8*sw
meas tran tr1 when v(pad)=$&v20 rise=1 td=600p
meas tran tr2 when v(pad)=$&v80 rise=1 td=600p
meas tran tf1 when v(pad)=$&v80 fall=1 td=1200p
meas tran tf2 when v(pad)=$&v20 fall=1 td=1200p
let rise = (tr2 - tr1)*1e12
let fall = (tf2 - tf1)*1e12
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
let swing = (fh - fl)*1e3
echo "far_swing_mv = $&swing"
let lowpct = fl/$vqs*100
echo "far_low_pct_vddq = $&lowpct"
meas tran ipd avg i(vddi) from=1814p to=4100p
meas tran iq avg i(vqi) from=1814p to=4100p
meas tran iqd avg i(vqd) from=1814p to=4100p
let ppre = -ipd*$vds*1e3
let pdrv = -(iq + iqd)*$vqs*1e3
echo "predrv_mw = $&ppre"
echo "drv_term_mw = $&pdrv"
alter vf0 dc=$vds
tran 1p 1.3n
meas tran h1 find v(far) at=1230p
let step1 = ($fhs - h1)/($fhs - $fls)*100
echo "post_step1_pct = $&step1"
alter vf0 dc=0
alter vf1 dc=$vds
tran 1p 1.3n
meas tran h2 find v(far) at=1230p
let step2 = ($fhs - h2)/($fhs - $fls)*100
echo "post_step2_pct = $&step2"
alter vf0 dc=$vds
tran 1p 1.3n
meas tran h3 find v(far) at=1230p
let step3 = ($fhs - h3)/($fhs - $fls)*100
echo "post_step3_pct = $&step3"
.endc
.end
