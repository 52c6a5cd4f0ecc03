columns = [
  ["XIN_N", "XIN_P"],
  ["XSS1_N", "XSS1_P"
