BERGA core ring pair
.include trim_code.sp
.include core_rings.sp
