* array: P/N top-plate ratio and the weight of every group, from steps of its bottom nets

* Both tops float (1 Tohm to ground). Every bottom net stands at 0 V and steps to 0.25 V
* in turn, 20 ns apart, and stays there. A side's ratio is the sum of its nets' steps, and
* a group's weight is its step over that sum, times 256.
.param dv = 0.25
.param slot = 20n

.subckt stepper out index=0
vs out 0 pwl(0 0 {(index + 1)*slot} 0 {(index + 1)*slot + 1n} {dv})
.ends

rtp topp 0 1e12
rtn topn 0 1e12

* P nets 0 to 15, N nets 16 to 18
xpm4 pm4 stepper index=0
xpm5 pm5 stepper index=1
xpm6 pm6 stepper index=2
xpm7 pm7 stepper index=3
xpm8 pm8 stepper index=4
xpm9 pm9 stepper index=5
xpm10 pm10 stepper index=6
xpl4 pl4 stepper index=7
xpl5 pl5 stepper index=8
xpl6 pl6 stepper index=9
xpl7 pl7 stepper index=10
xpl8 pl8 stepper index=11
xpl9 pl9 stepper index=12
xpl10 pl10 stepper index=13
xcrest crest stepper index=14
xpa pa stepper index=15
xnm nm stepper index=16
xnl nl stepper index=17
xna na stepper index=18

xdut topp topn pm4 pm5 pm6 pm7 pm8 pm9 pm10 pl4 pl5 pl6 pl7 pl8 pl9 pl10 crest pa nm nl na 0 dac_array

.control
save v(topp) v(topn)
tran 0.1n 400n 0 1n
let slot = 20n
let dv = 0.25
let bad = 0
* units of each net in the order of the steppers
compose units values 64 32 16 8 4 2 1 46 32 16 8 4 2 1 2 18 128 110 18
set nets = ( pm4 pm5 pm6 pm7 pm8 pm9 pm10 pl4 pl5 pl6 pl7 pl8 pl9 pl10 crest pa nm nl na )

* each step read 1 ns before it and 15 ns after it
let moves = vector(19)
let k = 0
while k < 19
  let ta = (k + 1)*slot - 1n
  let tb = (k + 1)*slot + 15n
  let a = -9
  let b = -9
  if k < 16
    meas tran a find v(topp) at=$&ta
    meas tran b find v(topp) at=$&tb
  else
    meas tran a find v(topn) at=$&ta
    meas tran b find v(topn) at=$&tb
  end
  if a < -1 | b < -1
    let bad = bad + 1
  else
    let moves[k] = (b - a)/dv
  end
  let k = k + 1
end
if bad > 0
  echo "array: $&bad step(s) not read"
  quit 1
end

* ratios
let ratio_p = 0
let ratio_n = 0
let k = 0
while k < 19
  if k < 16
    let ratio_p = ratio_p + moves[k]
  else
    let ratio_n = ratio_n + moves[k]
  end
  let k = k + 1
end
if ratio_p < 0.8 | ratio_p > 1 | ratio_n < 0.8 | ratio_n > 1
  echo "array: the ratios $&ratio_p and $&ratio_n are out of range"
  quit 1
end
let mismatch = 100*(ratio_p/ratio_n - 1)
let parasitic_p = 256*(1/ratio_p - 1)
let parasitic_n = 256*(1/ratio_n - 1)
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "top_parasitic_p_units = $&parasitic_p"
echo "top_parasitic_n_units = $&parasitic_n"
echo "ratio_mismatch_pct = $&mismatch"

* weights against unit counts
let worst = 0
let k = 0
foreach net $nets
  if k < 16
    let weight = 256*moves[k]/ratio_p
  else
    let weight = 256*moves[k]/ratio_n
  end
  let error = 100*(weight/units[k] - 1)
  echo "weight $net $&weight units, $&error %"
  if abs(error) > abs(worst)
    let worst = error
  end
  let k = k + 1
end
echo "weight_error_pct = $&worst"
.endc
.end
