cd . && ngspice -b run.sp
