strips = [["B", "A", "C"]]
bridges = []
