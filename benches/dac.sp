kolweave dac11 static levels, one operating point a segment
* ----------------------------------------------------------------------------
* dac.sp
* Static transfer of dac11 over all 2048 codes
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd         vdd        0 {vdd}
vss         vss        0 0

* bias block stand-in, 25 uA with the pins at 0.10 and 0.50 V
vtop_source top_source 0 0.525
vbot_source bot_source 0 0.075
rtop        top_source top    1k
rbot        bot_source bottom 1k

* ---------------------------------------------------------------- selects
vselect14   select14   0 0
vselect13   select13   0 0
vselect12   select12   0 0
vselect11   select11   0 0
vselect10   select10   0 0
vselect9    select9    0 0
vselect8    select8    0 0
vselect7    select7    0 0
vselect6    select6    0 0
vselect5    select5    0 0
vselect4    select4    0 0
vselect3    select3    0 0
vselect2    select2    0 0
vselect1    select1    0 0
vselect0    select0    0 0
vselect_b14 select_b14 0 {vdd}
vselect_b13 select_b13 0 {vdd}
vselect_b12 select_b12 0 {vdd}
vselect_b11 select_b11 0 {vdd}
vselect_b10 select_b10 0 {vdd}
vselect_b9  select_b9  0 {vdd}
vselect_b8  select_b8  0 {vdd}
vselect_b7  select_b7  0 {vdd}
vselect_b6  select_b6  0 {vdd}
vselect_b5  select_b5  0 {vdd}
vselect_b4  select_b4  0 {vdd}
vselect_b3  select_b3  0 {vdd}
vselect_b2  select_b2  0 {vdd}
vselect_b1  select_b1  0 {vdd}
vselect_b0  select_b0  0 {vdd}

* ---------------------------------------------------------------- device
x1 vdd vss
+ select14 select13 select12 select11 select10 select9 select8 select7
+ select6 select5 select4 select3 select2 select1 select0
+ select_b14 select_b13 select_b12 select_b11 select_b10 select_b9 select_b8
+ select_b7 select_b6 select_b5 select_b4 select_b3 select_b2 select_b1
+ select_b0 top bottom out mid dac11

* steering pair gates and wire, the largest of the three loads
cout out 0 0.6p
cmid mid 0 0.6p

* Tighten the Newton tolerances far below one LSB (about 195 uV), and lower
* gmin so that the default 1 pS on every junction does not bow the fine
* string.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15 gmin=1e-15

* ---------------------------------------------------------------- sweep
.control
let supply   = @vdd[dc]
let levels   = vector(2048)
let checked  = 0
let errors   = 0
let segment  = 0

while segment < 32

  * tap indices and a check code for this segment
  let odd_segment = segment - 2 * floor(segment / 2)
  let even_index  = floor((segment + 1) / 2)
  let odd_index   = floor(segment / 2)
  let check_code  = 23 * segment + 5 - 64 * floor((23 * segment + 5) / 64)
  let word        = 1024 * even_index + 64 * odd_index + check_code

  * drive the select lines
  let bit = 0
  while bit < 15
    let high = floor(word / 2 ^ bit) - 2 * floor(word / 2 ^ (bit + 1))
    let level_true  = high * supply
    let level_false = (1 - high) * supply
    alter vselect$&bit dc = $&level_true
    alter vselect_b$&bit dc = $&level_false
    let bit = bit + 1
  end

  op

  * fine-string nodes in code order
  let fine = 0
  while fine < 64
    let node  = fine + odd_segment * (63 - 2 * fine)
    let code  = 64 * segment + fine
    let value = v(x1.fine$&node)
    let levels[$&code] = value
    let fine = fine + 1
  end

  * fine tree output against its selected node
  let difference = abs(v(out) - v(x1.fine$&check_code))
  let checked = checked + 1
  if difference > 1e-6
    let errors = errors + 1
    echo tree error at segment $&segment fine node $&check_code
  end

  destroy all
  let segment = segment + 1
end

* write one level a line to nanovolt resolution
set point = "."
let code = 0
while code < 2048
  let rest  = floor(levels[code] * 1e9 + 0.5)
  let whole = floor(rest / 1e9)
  let rest  = rest - 1e9 * whole
  set line  = "$&whole$point"
  let place = 1e8
  while place >= 1
    let digit = floor(rest / place)
    let rest  = rest - digit * place
    set line  = "$line$&digit"
    let place = place / 10
  end
  if code = 0
    echo $line > dac_levels.txt
  else
    echo $line >> dac_levels.txt
  end
  let code = code + 1
end

echo tree_checks = $&checked
echo tree_errors = $&errors
echo levels = $&code
.endc

.end
