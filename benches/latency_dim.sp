* event time of a dim light step
.include latency.sp
.param iph0=20p iph1=40p t_judge=1015u
.end
