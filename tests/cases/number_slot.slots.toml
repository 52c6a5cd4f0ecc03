strips = [["A", 2, "C"]]
bridges = []
