x
.end
