channel loss at 7 GHz and pulse response against s21
.include models/channel9.spice
.include models/channel3.spice
.include models/channel11.spice

* one 71.4 ps pulse, 15 ps edges, through z0 into each channel
vsrc src 0 dc 0 ac 1 pwl(0 0 20p 0 35p 1 91.4p 1 106.4p 0)

r9s src a9 45
xch9 a9 b9 0 channel9
r9l b9 0 45

r3s src a3 45
xch3 a3 b3 0 channel3
r3l b3 0 45

r11s src a11 45
xch11 a11 b11 0 channel11
r11l b11 0 45

.options noinit
.control
set wr_singlescale
set wr_vecnames

* 100 MHz steps make the 10 ns window of the transient
ac lin 1501 0 150e9
wrdata channel_ac.txt v(b9) v(b3) v(b11)

tran 0.25p 10n 0 0.25p
wrdata channel_tran.txt v(src) v(b9) v(b3) v(b11)
.endc
.end
