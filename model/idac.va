`include "disciplines.vams"

module idac(VDDA, VSSA, VDD, VSS, IREF, ISCALE, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0, BIAS_EN, CLAMP, OUT);
    inout VDDA, VSSA, VDD, VSS, IREF, ISCALE, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0, BIAS_EN, CLAMP, OUT;
    electrical VDDA, VSSA, VDD, VSS, IREF, ISCALE, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0, BIAS_EN, CLAMP, OUT;

    // SCALE MIRROR
    parameter real k_scale = 11.0/7.0 from (0:inf);      // ISRC over ISCALE

    // ARRAY, IN FRACTIONS OF IREF
    parameter real k_bit0 = 1.0/63 from [0:inf);
    parameter real k_bit1 = 2.0/63 from [0:inf);
    parameter real k_bit2 = 4.0/63 from [0:inf);
    parameter real k_bit3 = 8.0/63 from [0:inf);
    parameter real k_bit4 = 16.0/63 from [0:inf);
    parameter real k_bit5 = 32.0/63 from [0:inf);
    parameter real k_stand2 = 18.0/63 from [0:inf);     // standing current on I2A
    parameter real k_stand5 = 18.0/63 from [0:inf);     // standing current on I5A

    // TRANSLINEAR LOOP
    // r = k_loop (I2/I5)^a_loop, I4 + I6 = k_sum ISRC, and each output takes the fraction k_cross of
    // that sum whatever the code (the n-well leakage hot, at a low scale current), the rest split
    // as r to 1. The ideal loop has k_loop, a_loop and k_sum at 1 and k_cross at 0.
    parameter real k_loop = 1.0 from (0:inf);
    parameter real a_loop = 1.0 from (0:inf);
    parameter real k_sum = 1.0 from (0:inf);
    parameter real k_cross = 0.0 from [0:0.5);

    // OUTPUT STAGE
    parameter real k_source = 1.0 from [0:inf);
    parameter real k_sink = 1.0 from [0:inf);
    parameter real g_out = 0.0;                         // around OUT = VDDA/2
    parameter real g_off = 1e-15 from [0:inf);          // OUT leakage to VSSA
    parameter real g_off_vdda = 0.0 from [0:inf);       // OUT leakage from VDDA

    // SUPPLY
    // VDDA current other than what OUT sources is idd_quiet + k_idd I4 while biased and idd_pd in power-down.
    parameter real idd_quiet = 7e-6 from [0:inf);
    parameter real k_idd = 1.0;
    parameter real idd_pd = 30e-9 from [0:inf);

    // INPUT PINS
    parameter real v_pin = 0.8 from [0:inf);            // IREF and ISCALE level while biased
    parameter real r_pin = 1e3 from (0:inf);
    parameter real v_smooth = 0.02 from (0:inf);        // width of the logic thresholds
    parameter real v_present = 0.54 from (0:inf);       // VDD-present threshold, half the lowest VDD
    parameter real v_present_smooth = 0.05 from (0:inf);

    real present, threshold, enable, clamp, released;
    real b0, b1, b2, b3, b4, b5;
    real i_ref, i_scale, i_src, i2, i5, ratio, i4, i6, v_mid;

    analog begin
        // LOGIC LEVELS
        // With VDD absent the shifters hold the bias channel in power-down, whatever the inputs read.
        present = 0.5*(1 + tanh((V(VDD, VSS) - v_present)/v_present_smooth));
        threshold = 0.5*V(VDD, VSS);
        enable = present*0.5*(1 + tanh((V(BIAS_EN, VSS) - threshold)/v_smooth));
        clamp = 0.5*(1 + tanh((V(CLAMP, VSS) - threshold)/v_smooth));
        released = enable*(1 - clamp);
        b0 = 0.5*(1 + tanh((V(CODE0, VSS) - threshold)/v_smooth));
        b1 = 0.5*(1 + tanh((V(CODE1, VSS) - threshold)/v_smooth));
        b2 = 0.5*(1 + tanh((V(CODE2, VSS) - threshold)/v_smooth));
        b3 = 0.5*(1 + tanh((V(CODE3, VSS) - threshold)/v_smooth));
        b4 = 0.5*(1 + tanh((V(CODE4, VSS) - threshold)/v_smooth));
        b5 = 0.5*(1 + tanh((V(CODE5, VSS) - threshold)/v_smooth));

        // INPUT PINS
        // Both pins are shunted to VSSA in power-down, so the pin level goes with the enable.
        i_ref = (V(IREF, VSSA) - enable*v_pin)/r_pin;
        i_scale = (V(ISCALE, VSSA) - enable*v_pin)/r_pin;
        I(IREF, VSSA) <+ i_ref;
        I(ISCALE, VSSA) <+ i_scale;

        // SCALE MIRROR AND ARRAY
        i_src = enable*k_scale*max(i_scale, 0);
        i2 = enable*max(i_ref, 0)*(k_stand2 + b0*k_bit0 + b1*k_bit1 + b2*k_bit2 + b3*k_bit3 + b4*k_bit4 + b5*k_bit5);
        i5 = enable*max(i_ref, 0)*(k_stand5 + (1 - b0)*k_bit0 + (1 - b1)*k_bit1 + (1 - b2)*k_bit2
             + (1 - b3)*k_bit3 + (1 - b4)*k_bit4 + (1 - b5)*k_bit5);

        // TRANSLINEAR LOOP
        // The floor keeps the ratio defined in power-down, where both inputs are zero.
        ratio = k_loop*pow((i2 + 1e-18)/(i5 + 1e-18), a_loop);
        i4 = k_sum*i_src*(k_cross + (1 - 2*k_cross)*ratio/(1 + ratio));
        i6 = k_sum*i_src*(k_cross + (1 - 2*k_cross)/(1 + ratio));

        // OUTPUT STAGE
        v_mid = 0.5*V(VDDA, VSSA);
        I(VDDA, OUT) <+ released*k_source*i4 + g_off_vdda*V(VDDA, OUT);
        I(OUT, VSSA) <+ released*(k_sink*i6 + g_out*(V(OUT, VSSA) - v_mid)) + g_off*V(OUT, VSSA);

        // SUPPLY
        I(VDDA, VSSA) <+ enable*(idd_quiet + k_idd*i4) + (1 - enable)*idd_pd;
    end
endmodule
