vref_dac: level and step over all 64 codes, loaded by the ctle's vref input
.include models/sources.spice
.param vdd=0.7 vddq=0.7 rs=1 cs=1 cw=0.15e-15
.csparam vqc = {vddq}

Vddq vddq 0 {vddq}
Vddc vddc 0 {vdd}

* bias from the reference current, receive side on
Vdds vdds 0 {vdd}
Vbench vbench 0 {vdd}
Xiref vbench iref iref_steady current=10u
Vrxen rx_en 0 {vdd}
Vtxen tx_en 0 0
Xbias iref tx_en rx_en nb_tx nb vdds vdds 0 bias

* code bits through the driving gates' own resistance
Vk0 k0s 0 0
Vk1 k1s 0 0
Vk2 k2s 0 0
Vk3 k3s 0 0
Vk4 k4s 0 0
Vk5 k5s 0 0
Rk0 k0s k0 1k
Rk1 k1s k1 1k
Rk2 k2s k2 1k
Rk3 k3s k3 1k
Rk4 k4s k4 1k
Rk5 k5s k5 1k
Xdac k0 k1 k2 k3 k4 k5 vref vddq 0 vref_dac

* next stage: the ctle at code 2, pad held at 0.7 vddq through 30 ohm
Vpad src 0 {0.7*vddq}
Rpad src inp 30
Xctle inp vref outp outn 0 vddc 0 nb vddc vddq 0 ctle

Cw1 vref 0 {cw*cs}
Cw2 inp 0 {cw*cs}
Cw3 outp 0 {cw*cs}
Cw4 outn 0 {cw*cs}
Cw5 nb 0 {cw*cs}
Cw6 iref 0 {cw*cs}
Cw7 nb_tx 0 {cw*cs}

.control
set noaskquit
let k = 0
let vr = vector(64)
let iq = vector(64)
while k < 64
  alter vk0 dc = vqc*(floor(k/1)%2)
  alter vk1 dc = vqc*(floor(k/2)%2)
  alter vk2 dc = vqc*(floor(k/4)%2)
  alter vk3 dc = vqc*(floor(k/8)%2)
  alter vk4 dc = vqc*(floor(k/16)%2)
  alter vk5 dc = vqc*(floor(k/32)%2)
  op
  let vr[k] = v(vref)
  let iq[k] = -i(vddq)
  let k = k + 1
end
let st = vr[1,63] - vr[0,62]
let step_max_mv = maximum(st)*1e3
let step_min_mv = minimum(st)*1e3
let low_of_vddq = vr[0]/vqc
let high_of_vddq = vr[63]/vqc
let power_max_mw = maximum(iq)*vqc*1e3
print step_max_mv step_min_mv low_of_vddq high_of_vddq power_max_mw
.endc
.end
