columns = [
  ["XI1_N", "XI1_P"],
  ["XI2_N", "XI2_P"],
  ["XI3_N", "XI3_P"],
  ["XI4_N", "XI4_P"],
  ["XI5_N", "XI5_P"],
  ["XI6_N", "XI6_P"],
  ["XI7_N", "XI7_P"],
  ["XI8_N", "XI8_P"],
  ["XO1_N", "XO1_P"],
  ["XO2_N", "XO2_P"],
  ["XO3_N", "XO3_P"],
  ["XO4_N", "XO4_P"],
  ["XO5_N", "XO5_P"],
  ["XO6_N", "XO6_P"],
  ["XO7_N", "XO7_P"],
  ["XO8_N", "XO8_P"],
]
