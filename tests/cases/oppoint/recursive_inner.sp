* Includes itself
.include recursive_inner.sp
