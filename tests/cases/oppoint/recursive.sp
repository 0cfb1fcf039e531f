include that loops back
.include recursive_inner.sp
.end
