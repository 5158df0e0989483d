* contrast sequence with the readout logic in the loop, steps for every corner
.include function_typical.sp
.param up=0.60 down=0.50 small=0.05
.end
