strips = [["A", "B"], ["C", ""]]
bridges = [[[0, 0], [1, 0]]]
