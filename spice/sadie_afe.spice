* SADIE analog front end
.subckt sadie_afe vdda vssa vdd vss we re ce vwes vres iref pd_in hold_in clk_in t0_in t1_in t2_in t3_in t4_in bit_out

* input level shifters and bit return
xlvl vdda vssa vdd vss pd_in hold_in clk_in bit bitb pd pdb hold holdb clk bit_out sadie_lvl

* bias
xbias vdda vssa pd pdb ib_ca ib_ctia ib_trim ib_ref sadie_bias

* control amplifier driving the counter electrode
* It takes over CE only once the CTIA's fold bias has started (ctia_starting low).
xca vdda vssa vres re ce ib_ca pd pdb ctia_starting sadie_ca

* integrator, reference pair and trim
xcore vdda vssa we vwes integ iref t0_in t1_in t2_in t3_in t4_in bit bitb hold holdb pd pdb ib_ctia ib_trim ib_ref ctia_starting sadie_core

* comparator against the working-electrode set voltage
xcmp vdda vssa integ vwes clk bit bitb pd pdb sadie_cmp

* wire load estimates
cwire_integ integ vssa 30f
cwire_bit bit vssa 10f
cwire_bitb bitb vssa 10f
cwire_ce ce vssa 50f
cwire_re re vssa 30f
cwire_starting ctia_starting vssa 20f
.ends sadie_afe
