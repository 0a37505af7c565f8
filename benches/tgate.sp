* tgate.sp  unit switch on-resistance against signal level
* -----------------------------------------------------------------------------
* Each unit conducts 10 uA at its own level, so one operating point gives all
* four figures. Gates are tied through 50 Ohm to the rails.

.param vsup={vdd}

vdd   vdd   0  {vsup}
rck   vdd   ck   50
rckb  ckb   0    50

* signal levels
vl05  l05  0  0.5
vl09  l09  0  0.9
vl11  l11  0  1.1
vl13  l13  0  1.3
rs05  l05  a05  50
rs09  l09  a09  50
rs11  l11  a11  50
rs13  l13  a13  50

* switches under test
x05  ck ckb a05 b05 vdd 0 tgate
x09  ck ckb a09 b09 vdd 0 tgate
x11  ck ckb a11 b11 vdd 0 tgate
x13  ck ckb a13 b13 vdd 0 tgate

* 10 uA drawn out of each far side
i05  b05  0  10u
i09  b09  0  10u
i11  b11  0  10u
i13  b13  0  10u

.control
set num_threads=1
op
let r05 = (v(a05) - v(b05)) / 10u
let r09 = (v(a09) - v(b09)) / 10u
let r11 = (v(a11) - v(b11)) / 10u
let r13 = (v(a13) - v(b13)) / 10u
echo "ron_0v5_ohm = $&r05"
echo "ron_0v9_ohm = $&r09"
echo "ron_1v1_ohm = $&r11"
echo "ron_1v3_ohm = $&r13"
.endc
.end
