rippled record
.end
