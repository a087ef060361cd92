C0 a vss 1.5q
