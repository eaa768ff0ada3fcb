kind = "analog"
kit = "sky130"

[[spec]]
name = "function"
figure = "macro.bits_ok"
min = 512
