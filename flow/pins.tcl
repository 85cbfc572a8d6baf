# Pin placement on the strip

# Slice k of the column lies over x = 54.9 k to 54.9 (k + 1) along the lower edge.
# Its dout and five trim lines leave the strip there, so each line stays within its slice.
# Synthesis flattens trim[k][bit] into trim[5 k + bit].
set pitch 54.9
for {set k 0} {$k < 63} {incr k} {
  set x [expr {$pitch * $k + 20.01}]
  place_pin -pin_name "dout\[$k\]" -layer met2 -location [list $x 0] -pin_size {0.28 1.0}
  for {set bit 4} {$bit >= 0} {incr bit -1} {
    set x [expr {$pitch * $k + 24.61 + 2.76 * (4 - $bit)}]
    place_pin -pin_name "trim\[[expr {5 * $k + $bit}]\]" -layer met2 -location [list $x 0] -pin_size {0.28 1.0}
  }
}

# Clock, reset, controls and the code leave at the near end of the column, beside the clock driver.
set y 6.12
foreach pin {clk_logic resetn cal_en sel cal valid code[5] code[4] code[3] code[2] code[1] code[0]} {
  place_pin -pin_name $pin -layer met3 -location [list 0 $y] -pin_size {1.0 0.3}
  set y [expr {$y + 1.36}]
}
