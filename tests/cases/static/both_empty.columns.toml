columns = [
  ["XIN_N", "XIN_P"],
  ["", ""],
  ["XSS1_N", "XSS1_P"],
  ["XD1_N", "XD1_P"],
  ["XD2_N", "XD2_P"],
  ["XD3_N", "XD3_P"],
  ["XD4_N", "XD4_P"],
  ["XSS2_N", "XSS2_P"],
]
