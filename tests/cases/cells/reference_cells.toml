# The other reference cells, to show that the description format holds them

[supply]
power = "VDD"
ground = "VSS"

[[cell]]
name = "sg13g2_buf_8"
pins = [
  { name = "A", direction = "input" },
  { name = "X", direction = "output", function = "A" },
]

[[cell.arc]]
related = "A"
output = "X"
sense = "positive_unate"

[[cell]]
name = "sg13g2_mux2_1"
pins = [
  { name = "A0", direction = "input" },
  { name = "A1", direction = "input" },
  { name = "S", direction = "input" },
  { name = "X", direction = "output", function = "(A0*!S)+(A1*S)" },
]

[[cell.arc]]
related = "A0"
output = "X"
sense = "positive_unate"
side_states = [{ A1 = 0, S = 0 }, { A1 = 1, S = 0 }]

[[cell.arc]]
related = "A1"
output = "X"
sense = "positive_unate"
side_states = [{ A0 = 0, S = 1 }, { A0 = 1, S = 1 }]

[[cell.arc]]
related = "S"
output = "X"
sense = "non_unate"
side_states = [{ A0 = 0, A1 = 1 }, { A0 = 1, A1 = 0 }]

[[cell]]
name = "sg13g2_xor2_1"
pins = [
  { name = "A", direction = "input" },
  { name = "B", direction = "input" },
  { name = "X", direction = "output", function = "A^B" },
]

[[cell.arc]]
related = "A"
output = "X"
sense = "non_unate"
side_states = [{ B = 0 }, { B = 1 }]

[[cell.arc]]
related = "B"
output = "X"
sense = "non_unate"
side_states = [{ A = 0 }, { A = 1 }]

[[cell]]
name = "sg13g2_ebufn_2"
pins = [
  { name = "A", direction = "input" },
  { name = "TE_B", direction = "input" },
  { name = "Z", direction = "output", function = "A", three_state = "TE_B" },
]

[[cell.arc]]
related = "A"
output = "Z"
sense = "positive_unate"
side_states = [{ TE_B = 0 }]

[[cell.arc]]
related = "TE_B"
output = "Z"
kind = "three_state_enable"
sense = "negative_unate"
side_states = [{ A = 0 }, { A = 1 }]

[[cell.arc]]
related = "TE_B"
output = "Z"
kind = "three_state_disable"
sense = "positive_unate"
side_states = [{ A = 0 }, { A = 1 }]

[[cell]]
name = "sg13g2_dfrbp_1"
pins = [
  { name = "CLK", direction = "input" },
  { name = "D", direction = "input" },
  { name = "RESET_B", direction = "input" },
  { name = "Q", direction = "output", function = "IQ" },
  { name = "Q_N", direction = "output", function = "IQN" },
]

[cell.ff]
state = "IQ"
state_inverted = "IQN"
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[[cell.arc]]
related = "CLK"
output = "Q"
kind = "rising_edge"
sense = "non_unate"

[[cell.arc]]
related = "CLK"
output = "Q_N"
kind = "rising_edge"
sense = "non_unate"

[[cell.arc]]
related = "RESET_B"
output = "Q"
kind = "clear"
sense = "positive_unate"
side_states = [{ CLK = 0, D = 0 }, { CLK = 0, D = 1 }, { CLK = 1, D = 0 }, { CLK = 1, D = 1 }]

[[cell.arc]]
related = "RESET_B"
output = "Q_N"
kind = "preset"
sense = "negative_unate"
side_states = [{ CLK = 0, D = 0 }, { CLK = 0, D = 1 }, { CLK = 1, D = 0 }, { CLK = 1, D = 1 }]
