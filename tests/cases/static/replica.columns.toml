columns = [
  ["XCONTROL", "XPRECHARGE"],
  ["XLOGIC3", ""],
  ["XLOGIC2", ""],
  ["XLOGIC1", ""],
  ["XSENSE_N1", ""],
  ["XSENSE_N2", ""],
  ["", "XSENSE_P"],
]
