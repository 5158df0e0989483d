* deck parameters for the datasheet's reader
.param iph0=100p t_ramp=10u t_hold=100u
.param settled=0
