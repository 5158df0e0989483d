* static supply power of an armed pixel
.include ../cells/pixel.sp
.include fixture.sp

.param iph0=100p
.param t_release=5u

vsupply vdd 0 {vdd}
xcolumn pr_bias sf_bias diff_bias on_bias off_bias 0 column
xdiode pd 0 photodiode
iph pd 0 {iph0}

vack ack_drive 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
rack ack_drive ack 1k
cack ack 0 50f
creq_on req_on 0 50f
creq_off req_off 0 50f

xdut pd req_on req_off ack pr_bias sf_bias diff_bias on_bias off_bias vdd 0 pixel

.control
tran 10n 45u 0 50n
meas tran supply avg v(vdd) from=25u to=45u
meas tran drawn avg i(vsupply) from=25u to=45u
meas tran drawn_early avg i(vsupply) from=25u to=35u
meas tran drawn_late avg i(vsupply) from=35u to=45u
meas tran peak_on max v(req_on) from=6u to=45u
meas tran peak_off max v(req_off) from=6u to=45u
if peak_on gt supply / 2 or peak_off gt supply / 2
  echo "Error: the pixel raised a request while it should rest"
end
if drawn gt 0
  echo "Error: the pixel returns current to its supply"
end

* quiet window: both halves agree within 2 %
let drift = abs(drawn_early - drawn_late) / abs(drawn)
if drift gt 0.02
  echo "Error: the supply current is still settling"
end
let static_nw = -1e9 * drawn * supply
print static_nw
.endc
.end
