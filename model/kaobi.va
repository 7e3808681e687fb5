// KAOBI 10 nA current reference, behavioural model
// one parameter card a corner, fitted from that corner's block runs by model/bench.py

`include "constants.vams"
`include "disciplines.vams"

module kaobi(VDD, VSS, ISRC, ISNK1, ISNK2);
    inout VDD, VSS, ISRC, ISNK1, ISNK2;
    electrical VDD, VSS, ISRC, ISNK1, ISNK2;

    // oguey_bias
    parameter real ib0 = 11e-9 from (0:inf);
    parameter real ib_xt = 0.45;
    parameter real ib_t2 = 0.0;
    parameter real ib_t3 = 0.0;
    parameter real ib_vdd = 0.0;
    parameter real ib_tv = 0.0;
    // ref_mos and the ctat follower
    parameter real md_units = 2.0 from (0:inf);
    parameter real ar0 = 1.2 from (0:inf);
    parameter real ar_v = 0.012;
    parameter real ar_t2 = 0.0;
    parameter real ar_t3 = 0.0;
    parameter real ar_x = 0.0;
    parameter real ar_vdd = 0.0;
    // ptat_core
    parameter real vx_n = 1.69 from (0:inf);
    parameter real vx_t1 = 0.0;
    parameter real vx_t2 = 0.0;
    parameter real vx_i = 0.0;
    parameter real vx_vdd = 0.0;
    parameter real kc0 = 0.93 from (0:inf);
    parameter real kc_t1 = 0.0;
    parameter real kc_t2 = 0.0;
    parameter real kc_vdd = 0.0;
    // mirror_bank, source and sinks
    parameter real kb_src = 1.0 from (0:inf);
    parameter real kb_src_t = 0.0;
    parameter real gb_src = 0.0;
    parameter real vb0_src = 1.3;
    parameter real kb_snk1 = 1.0 from (0:inf);
    parameter real kb_snk1_t = 0.0;
    parameter real gb_snk1 = 0.0;
    parameter real vb0_snk1 = 1.3;
    parameter real kb_snk2 = 1.0 from (0:inf);
    parameter real kb_snk2_t = 0.0;
    parameter real gb_snk2 = 0.0;
    parameter real vb0_snk2 = 1.3;
    parameter real vsat = 0.1 from (0:inf);
    // turn-on
    parameter real von0 = 1.0;
    parameter real von_t = 0.0;
    parameter real vwid = 0.05 from (0:inf);
    // supply current of each stage per unit of its own current
    parameter real qb_bias = 3.7 from [0:inf);
    parameter real qb_core = 3.0 from [0:inf);
    parameter real qb_bank = 2.0 from [0:inf);

    real T, T0, dT, ut, ut0, vdd, dv, fon, ibias, imd, a, iref, vx, iin, vo, i_src, i_snk1, i_snk2;

    analog begin
        T = $temperature;
        T0 = 300.15;
        dT = T - T0;
        ut = `P_K * T / `P_Q;
        ut0 = `P_K * T0 / `P_Q;
        vdd = V(VDD, VSS);
        dv = vdd - 1.8;

        // turn-on of the bias, in place of the start-up circuit
        fon = 1.0 / (1.0 + exp(-(vdd - von0 - von_t * dT) / vwid));

        // oguey bias current
        ibias = fon * ib0 * pow(T / T0, ib_xt)
                * exp(ib_t2 * dT * dT + ib_t3 * dT * dT * dT + ib_vdd * dv + ib_tv * dT * dv);

        // md carries md_units bias units
        imd = md_units * ibias;

        // md to mref ratio, the follower offset acting as a fixed gate step ar_v
        a = ar0 * exp(ar_v * (1.0 / ut - 1.0 / ut0) + ar_t2 * dT * dT + ar_t3 * dT * dT * dT + ar_vdd * dv);

        // VX rises slowly with the Mref current, which depends on VX;
        // two fixed-point steps from 10 nA settle it far inside the fit's error
        vx = ut * (vx_n + vx_t1 * dT + vx_t2 * dT * dT + vx_vdd * dv);
        iref = a * exp(ar_x * vx / ut) * (1.0 - exp(-vx / ut)) * imd;
        vx = ut * (vx_n + vx_t1 * dT + vx_t2 * dT * dT + vx_vdd * dv
                   + vx_i * ln(max(iref, 1e-18) / 10e-9));
        iref = a * exp(ar_x * vx / ut) * (1.0 - exp(-vx / ut)) * imd;
        vx = ut * (vx_n + vx_t1 * dT + vx_t2 * dT * dT + vx_vdd * dv
                   + vx_i * ln(max(iref, 1e-18) / 10e-9));
        iref = a * exp(ar_x * vx / ut) * (1.0 - exp(-vx / ut)) * imd;

        // copy to the bank
        iin = iref * kc0 * (1.0 + kc_t1 * dT + kc_t2 * dT * dT) * exp(kc_vdd * dv);

        // bank outputs against the voltage across each
        vo = V(VDD, ISRC);
        i_src = iin * kb_src * (1.0 + kb_src_t * dT) * (1.0 + gb_src * (vo - vb0_src)) * tanh(vo / vsat);
        vo = V(ISNK1, VSS);
        i_snk1 = iin * kb_snk1 * (1.0 + kb_snk1_t * dT) * (1.0 + gb_snk1 * (vo - vb0_snk1)) * tanh(vo / vsat);
        vo = V(ISNK2, VSS);
        i_snk2 = iin * kb_snk2 * (1.0 + kb_snk2_t * dT) * (1.0 + gb_snk2 * (vo - vb0_snk2)) * tanh(vo / vsat);

        I(VDD, ISRC) <+ i_src;
        I(ISNK1, VSS) <+ i_snk1;
        I(ISNK2, VSS) <+ i_snk2;
        // supply current of the stages, outputs apart
        I(VDD, VSS) <+ qb_bias * ibias + qb_core * iref + qb_bank * iin;
    end
endmodule
