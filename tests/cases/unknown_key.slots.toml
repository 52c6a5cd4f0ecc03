strips = [["A", "B", "C"]]
bridges = []
control = "bottom"
