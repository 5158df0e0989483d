vx leak, drift of vdiff held out of reset with a steady input

.param vstep=0
.param idiff=5n ion=1.69n ioff=9.5n
.param vfe_rest=0.95 isf=10n

.include ../cells/follower.sp
.include ../cells/differencer.sp
.include ../cells/comparators.sp
.include ../cells/latch.sp

vsupply vdd 0 {vdd}

* bias pins
iset_diff vdd diff_bias {idiff}
xref_diff diff_bias diff_bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_diff diff_bias 0 5f
iset_on vdd on_bias {ion}
xref_on on_bias on_bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_on on_bias 0 5f
iset_off vdd off_bias {ioff}
xref_off off_bias off_bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_off off_bias 0 5f

iset_sf vdd sf_bias {isf}
xref_sf sf_bias sf_bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_sf sf_bias 0 5f

* step at the follower's gate, from the photoreceptor's output level at 100 pA
vsource source 0 pwl(0 {vfe_rest} 60u {vfe_rest} 60.1u {vfe_rest+vstep})
rsource source vfe 100k
cfe vfe 0 80f
xfollower vfe vsf sf_bias vdd 0 follower

* acknowledge from the column, released at 15 us
vack ack_source 0 pwl(0 {vdd} 15u {vdd} 15.0002u 0)
rack ack_source ack 1k
cack ack 0 50f

xdiff vsf vdiff reset reset_b diff_bias vdd 0 differencer
xcomp vdiff on off on_bias off_bias vdd 0 comparators
xlatch on off ack req_on req_off reset reset_b vdd 0 latch
creq_on req_on 0 50f
creq_off req_off 0 50f

* trapezoidal integration rings on the latch outputs here

.control
save v(vdiff) v(xdiff.vx) v(req_on) v(req_off) v(vdd)
tran 50n 225u

* vdiff's drift over 200 us after the reset settles, at a steady input
meas tran supply avg v(vdd) from=0 to=10u
meas tran level_start avg v(vdiff) from=20u to=25u
meas tran level_end avg v(vdiff) from=220u to=225u
meas tran request_on_peak max v(req_on) from=16u to=225u
meas tran request_off_peak max v(req_off) from=16u to=225u
if request_on_peak gt supply / 2 or request_off_peak gt supply / 2
  echo "Error: a comparator fired, so vdiff was reset"
end
let drift_mv = 1e3 * (level_end - level_start)
print drift_mv
.endc
.end
