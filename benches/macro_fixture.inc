* =============================================================================
* macro_fixture.inc                   ldo macro with clock, reset and domain
* =============================================================================
* The bench adds vsupply (node vin_source), vlogic (node vddl), the wake
* request ven (node en_source) and the load setting vload_set (node load_set,
* in mA). A bench may set reset_release and clock_level after the include.
* rst_n is held low until 100 ns, so the operating point has every flip-flop
* reset.

* the rail's own decoupling at the macro; on a bare 0.5 Ohm node gear
* stalled at clock edges with "trouble with node vin"
rsupply    vin_source  vin  0.5
crail      vin         0    100p
* the reference's source impedance; benches sweep it over its stated range
.param vref_impedance=10k
vreference vref_source 0    0.6
rreference vref_source vref {vref_impedance}

* logic inputs through kit buffers on a bench supply of their own, so their
* switching current is not counted as the macro's
.param reset_release=100n clock_level={vddl}
vdrive   vdrive       0 {vddl}
vclock   clk_source   0 pulse(0 {clock_level} 0 1n 1n 49n 100n)
vreset   rst_source   0 pwl(0 0 {reset_release} 0 {reset_release + 1n} {vddl})
xbuf_clk clk   clk_in vdrive 0 sg13g2_buf_1
xbuf_rst rst_n rst_in vdrive 0 sg13g2_buf_1
xbuf_en  en    en_in  vdrive 0 sg13g2_buf_1

* source impedance of the driving logic; with bare sources into the buffers,
* gear stalls on clock edges at the fast corner
rclk_source clk_source clk_in 10k
rrst_source rst_source rst_in 10k
ren_source  en_source  en_in  10k
cclk_in clk_in 0 20f
crst_in rst_in 0 20f
cen_in  en_in  0 20f
* the clock wire from its buffer to the macro; with the buffer's output
* bare, gear stalled on clock edges at node clk in slow wake-up runs
cclk_wire clk 0 10f

xdut vin vout 0 vddl vref clk rst_n en pgood ldo
cdomain vout 0 400p
xpgood_load pgood_out pgood vdrive 0 sg13g2_buf_1

* the domain's load follows the output below 0.1 V, so a discharged output
* is not driven negative. A smooth step in place of min() and max() keeps
* ngspice from stalling on the kink at 0 V.
vload_meter vout load_node 0
bload load_node 0 i = v(load_set) * 1m * 0.5 * (1 + tanh((v(vout) - 0.05) / 0.015))
