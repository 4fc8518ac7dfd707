Carvox quantizer, the low threshold through the input and Ca2 paths, and the kick at the summing node
.param first_threshold = 1
.include quantizer.inc
.end
