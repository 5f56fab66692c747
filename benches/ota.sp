* ota: gain over the output range, gbw into the int1 phase 2 load, power

.include ota_phase2.spice

Xloadp outp xp np vcmi refp phase2
Xloadn outn xn nn vcmi refp phase2

* differential servo, sets the output level and opens above a microhertz
Vlevel level 0 0
Eod vod 0 outp outn 1
Gdm 0 dms level vod 1u
Rdm dms 0 1e9
Cdm dms 0 1
Einp ipd vcmi dms 0 0.5
Einn ind vcmi dms 0 -0.5
Vacp ipa ipd dc 0 ac 0.5
Vacn ina ind dc 0 ac -0.5
Rinp ipa inp 1k
Rinn ina inn 1k

.control
set num_threads=1
save vdd ibias outp outn inp inn xota.xota.cmc xota.xota.vbref vdd#branch

* idle power of the int1 instance and its bias share
* a 0.1 ns first step, because at ss and sf, -40 C the 2 ns one failed at the first point
tran 0.1n 2u 0 5n
meas tran idd avg vdd#branch from=1u to=2u
meas tran vbias avg v(ibias) from=1u to=2u
meas tran vsup avg v(vdd) from=1u to=2u
let power = (-idd*vsup + 10e-6*vbias)*1e3
echo "power_mw = $&power"

* offset that the sc cmfb leaves on the output common mode, cmc against its reference
op
let cmoffset = (v(xota.xota.cmc)-v(xota.xota.vbref))*1e3
echo "cm_offset_mv = $&cmoffset"

* least gain over the output range
set gainlow = 1000
foreach level -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  alter vlevel dc = $level
  op
  let miss = abs(v(outp)-v(outn)-$level)
  if (miss > 1e-3)
    echo "error: output level $level not reached"
    quit 1
  end
  ac lin 1 1 1
  let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  if (gain < $gainlow)
    set gainlow = "$&gain"
  end
end
echo "gain_db = $gainlow"

* gbw and open-loop phase margin at the balanced point
alter vlevel dc = 0
ac dec 40 1k 1g
let loop = (v(outp)-v(outn))/(v(inp)-v(inn))
let phdeg = 180 + cph(loop)*180/pi
meas ac gbw when vdb(loop)=0
meas ac pm find phdeg when vdb(loop)=0
let gbwm = gbw/1e6
echo "gbw_mhz = $&gbwm"
echo "pm_deg = $&pm"
.endc

.end
