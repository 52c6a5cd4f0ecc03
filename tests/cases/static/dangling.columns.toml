columns = [
  ["XIN_N", "XIN_P"],
  ["XOUT_N", "XOUT_P"],
  ["XY_N", "XY_P"],
]
