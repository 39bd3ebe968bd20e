* tgate on-resistance

* One fixture holds an input TG and a flip TG (three tgates in parallel) at one level.
* The test current steps from +I to -I, and the resistance is the change of v(b)-v(a)
* over 2I, so leakage and offsets cancel.
.subckt ron_fixture en en_b vdd level=0.6
va a_source 0 {level}
ra a_source a 50
xin a b en en_b vdd 0 tgate
iin 0 b pwl(0 2u 50n 2u 51n -2u 100n -2u)

vfa fa_source 0 {level}
rfa fa_source fa 50
xf1 fa fb en en_b vdd 0 tgate
xf2 fa fb en en_b vdd 0 tgate
xf3 fa fb en en_b vdd 0 tgate
ifl 0 fb pwl(0 6u 50n 6u 51n -6u 100n -6u)
.ends

* enables at DC levels
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 100
venb en_b_source 0 0
renb en_b_source en_b 100

* one fixture per level, 0.35 V to 0.85 V in 50 mV steps
x0 en en_b vdd ron_fixture level=0.35
x1 en en_b vdd ron_fixture level=0.40
x2 en en_b vdd ron_fixture level=0.45
x3 en en_b vdd ron_fixture level=0.50
x4 en en_b vdd ron_fixture level=0.55
x5 en en_b vdd ron_fixture level=0.60
x6 en en_b vdd ron_fixture level=0.65
x7 en en_b vdd ron_fixture level=0.70
x8 en en_b vdd ron_fixture level=0.75
x9 en en_b vdd ron_fixture level=0.80
x10 en en_b vdd ron_fixture level=0.85

.control
tran 0.5n 100n
linearize

* sample both plateaus by index, 0.5 ns a step
let early_plus = 80
let late_plus = 98
let early_minus = 180
let late_minus = 198

* check the enables at the DUT
let en_error = 1
let en_b_error = 1
let en_error = abs(v(en)[late_minus] - v(vdd)[late_minus])
let en_b_error = abs(v(en_b)[late_minus])
if en_error > 1m | en_b_error > 1m
  echo "tgate: enables are off their levels"
end

* sweep the fixtures
* Every value is reset before it is computed, so that a failed line leaves a
* value that fails its check instead of one from the last fixture.
let ron_max = 0
let ron_flip = 0
let worst_level = 0
let worst_flip_level = 0
let passed = 0
let k = 0
while k < 11
  set k = "$&k"
  let level = 0.35 + 0.05*k
  foreach side 0 1
    if $side = 0
      set terminal_a = "a"
      set terminal_b = "b"
      let itest = 2u
    else
      set terminal_a = "fa"
      set terminal_b = "fb"
      let itest = 6u
    end
    let level_error = 1
    let drop_plus = 0
    let drop_minus = 0
    let drift = 1
    let level_error = abs(v(x{$k}.{$terminal_a})[late_plus] - level)
    let drop_plus = v(x{$k}.{$terminal_b})[late_plus] - v(x{$k}.{$terminal_a})[late_plus]
    let drop_minus = v(x{$k}.{$terminal_b})[late_minus] - v(x{$k}.{$terminal_a})[late_minus]
    let drift = abs(v(x{$k}.{$terminal_b})[late_plus] - v(x{$k}.{$terminal_b})[early_plus]) + abs(v(x{$k}.{$terminal_b})[late_minus] - v(x{$k}.{$terminal_b})[early_minus])
    let ron = (drop_plus - drop_minus)/(2*itest)
    let asymmetry = 1
    let asymmetry = abs(drop_plus + drop_minus)/(drop_plus - drop_minus + 1f)
    if level_error > 1m
      echo "tgate: terminal $terminal_a of fixture $k is off its level"
    else
      if drift > 10u
        echo "tgate: terminal $terminal_b of fixture $k has not settled"
      else
        if drop_plus <= 0 | drop_minus >= 0 | asymmetry > 0.1
          echo "tgate: fixture $k, terminal $terminal_b, does not respond linearly to the test current"
        else
          let passed = passed + 1
          if $side = 0
            if ron > ron_max
              let ron_max = ron
              let worst_level = level
            end
          else
            if ron > ron_flip
              let ron_flip = ron
              let worst_flip_level = level
            end
          end
        end
      end
    end
  end
  let k = k + 1
end

* report the worst of the fixtures that passed, and the checks beside them
* A resistance is printed only where some fixture passed, so that no false zero is printed.
let enable_mv = 1000 * max(en_error, en_b_error)
let failed = 22 - passed
echo "enable_err_mv = $&enable_mv"
echo "fixtures_failed = $&failed"
echo "tgate: input TG worst at $&worst_level V, flip TG worst at $&worst_flip_level V"
if ron_max > 0
  echo "ron_max_ohm = $&ron_max"
end
if ron_flip > 0
  echo "ron_flip_ohm = $&ron_flip"
end
.endc
.end
