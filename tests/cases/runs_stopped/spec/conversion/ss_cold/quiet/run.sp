quiet record
.end
