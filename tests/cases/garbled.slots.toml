strips = [["A", "B", "C"]
bridges = []
