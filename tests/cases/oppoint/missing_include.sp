include of a file that is not there
.include absent_cells.sp
.end
