instance with too few tokens
xdut stage
.end
