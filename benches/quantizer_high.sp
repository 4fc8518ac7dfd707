Carvox quantizer, the high threshold through the input and Ca2 paths, and the kick at the summing node
.param first_threshold = 0
.include quantizer.inc
.end
