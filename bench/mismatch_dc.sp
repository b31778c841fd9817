calibration dac levels and replica legs at half supply
.include corner.spice
.include mismatch.spice

Vsupply VDD 0 {vdd}
Vup up 0 {vdd}
Vdown down 0 {vdd}
Vdown_bar down_bar 0 0

* dac at code 31, replica codes from one swept source
Vk k_high 0 {vdd}
Vcode code 0 0
Bcode0 code0 0 v = {vdd}*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
Bcode1 code1 0 v = {vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
Bcode2 code2 0 v = {vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
Bcode3 code3 0 v = {vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
Bcode4 code4 0 v = {vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
Bcode5 code5 0 v = {vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
Bcode0_bar code0_bar 0 v = {vdd}-v(code0)
Bcode1_bar code1_bar 0 v = {vdd}-v(code1)
Bcode2_bar code2_bar 0 v = {vdd}-v(code2)
Bcode3_bar code3_bar 0 v = {vdd}-v(code3)
Bcode4_bar code4_bar 0 v = {vdd}-v(code4)
Bcode5_bar code5_bar 0 v = {vdd}-v(code5)

* each replica's pad held at half supply by its own source
Vzq zq 0 {vdd/2}
Vupper upper 0 {vdd/2}
Vlower lower 0 {vdd/2}

* the blocks of cal_slice under its instance names
* The lower replica takes its code low active, as cal_slice's inverters give it. The three run at
* once here, each on its own pad, where in cal_slice the ZQ replica and the other two take turns.
Xdac VDD 0 k_high k_high k_high k_high k_high 0 dac ref cal_dac
Xreplica_zq VDD 0 up code0 code1 code2 code3 code4 code5 VDD VDD VDD VDD VDD VDD VDD zq tx_replica
Xreplica_upper VDD 0 down code0 code1 code2 code3 code4 code5 VDD VDD VDD VDD VDD VDD VDD upper tx_replica
Xreplica_lower VDD 0 0 0 0 0 0 0 0 down_bar code0_bar code1_bar code2_bar code3_bar code4_bar code5_bar
+ lower tx_replica

* A gigaohm from every node to ground keeps the operating point of an off bank's gates, held by one device, from a singular matrix.
.options rshunt=1e9

.control
op
print v(dac) v(ref)
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let level = v(xdac.tap$tap)
  echo dac_level_$tap = $&level
end
let level = v(ref)
echo dac_level_31 = $&level
foreach tap 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let level = v(xdac.tap$tap)
  echo dac_level_$tap = $&level
end

* each leg alone, all three replicas at once
foreach code 0 1 2 4 8 16 32
  alter Vcode dc = $code
  op
  let current = i(Vzq)
  echo zq_current_$code = $&current
  let current = i(Vupper)
  echo upper_current_$code = $&current
  let current = i(Vlower)
  echo lower_current_$code = $&current
end
echo dunstrobe_run_complete
.endc
.end
