* pnp.sp -- delta VBE of the 1:8 pnp centroid
*
* 200 nA into Q1's emitter and 200 nA into the eight Q2 emitters together,
* bases and collectors at VSS. The ideal delta VBE is (kT/q)*ln 8 at the
* simulation temperature, which the B source reads from temper.

.param ibias = 200n

Vss    vss 0 0
Xdut   e1 e2 vss pnp_centroid
I1     vss e1 {ibias}
I2     vss e2 {ibias}

Bideal ideal 0 v = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19 * ln(8)

.control
op
let dvbe_mv = 1000 * (v(e1) - v(e2))
let ideal_mv = 1000 * v(ideal)
let dvbe_error_pct = 100 * (dvbe_mv / ideal_mv - 1)
echo "dvbe_mv = $&dvbe_mv"
echo "ideal_mv = $&ideal_mv"
echo "dvbe_error_pct = $&dvbe_error_pct"
.endc

.end
