* tomxp top (stub)
.include tomxp_bitcell.sp
.include tomxp_array.sp
