`include "disciplines.vams"
`include "constants.vams"

// drive is tap - vref less the comparator's residual offset, so the flag rises where it crosses zero
module scitrip(vdd, vss, code0, code1, code2, code3, tap, vref, drive, flag);
    inout vdd, vss;
    input code0, code1, code2, code3;
    output tap, vref, drive, flag;
    electrical vdd, vss, code0, code1, code2, code3, tap, vref, drive, flag;

    // temperature of the fit, C
    parameter real tnom = 27.0;

    // bipolar pair, Q2 over Q1, and the errors of its collector currents
    parameter real area_ratio = 8.0 from (0:inf);
    parameter real area_error = 1.0 from (0:inf);
    parameter real q1_area_error = 1.0 from (0:inf);
    parameter real offset = 0.0;
    parameter real pair_leak = 0.0;
    parameter real fold_a = 0.0 from (-1:inf);
    parameter real fold_b = 0.0 from (-1:inf);
    parameter real mirror_a = 0.0 from (-1:inf);
    parameter real mirror_b = 0.0 from (-1:inf);
    parameter real r1_a = 0.0 from (-1:inf);
    parameter real r1_b = 0.0 from (-1:inf);

    // Q1's vbe at a ptat collector current
    parameter real vbe_nom = 0.63;
    parameter real vgap = 1.17;
    parameter real xti = 3.0;

    // junction leakage doubles every leak_doubling kelvin
    parameter real leak_doubling = 10.0 from (0:inf);

    // resistors in rppd units; the unit's drift cancels in every ratio
    parameter real r0 = 163e3 from (0:inf);
    parameter real tc1 = 0.0;
    parameter real tc2 = 0.0;
    parameter real r0_units = 8.0 from (0:inf);
    parameter real r1_units = 72.0 from (0:inf);
    parameter real r3_units = 63.375 from (0:inf);
    parameter real ladder_units = 71.625 from (0:inf);

    // copies into vref and the ladder
    parameter real ref_gain = 1.0 from (0:inf);
    parameter real flat_gain = 1.0 from (0:inf);
    parameter real ref_error = 0.0 from (-1:inf);
    parameter real ref_curve = 0.0;
    parameter real ladder_gain = 1.0 from (0:inf);
    parameter real ladder_drift = 0.0;
    parameter real ladder_curve = 0.0;
    parameter real ladder_leak = 0.0;
    parameter real ladder_error = 0.0 from (-1:inf);

    // tap over ladder top for every code
    parameter real ratio0 = 1.000000;
    parameter real ratio1 = 0.979250;
    parameter real ratio2 = 0.959343;
    parameter real ratio3 = 0.940229;
    parameter real ratio4 = 0.921862;
    parameter real ratio5 = 0.904199;
    parameter real ratio6 = 0.887200;
    parameter real ratio7 = 0.870829;
    parameter real ratio8 = 0.855051;
    parameter real ratio9 = 0.839834;
    parameter real ratio10 = 0.825149;
    parameter real ratio11 = 0.810969;
    parameter real ratio12 = 0.797269;
    parameter real ratio13 = 0.784023;
    parameter real ratio14 = 0.771211;
    parameter real ratio15 = 0.758810;

    // comparator offset left by the calibration, and the width of the flag's edge
    parameter real residual = 0.0;
    parameter real flag_width = 1e-4 from (0:inf);

    // supply current in ptat and flat branch currents
    parameter real supply_ptat = 0.0;
    parameter real supply_flat = 0.0;

    real kelvin, ut, tr, dt, drift, leak, vbe1, r1, dvbe, iptat, iflat, ic1, ic2, collector;
    real top, ratio, reference, overdrive;
    integer code;

    analog begin
        kelvin = $temperature;
        ut = $vt;
        tr = kelvin / (tnom + `P_CELSIUS0);
        dt = kelvin - (tnom + `P_CELSIUS0);
        drift = 1.0 + tc1 * dt + tc2 * dt * dt;
        leak = pow(2.0, dt / leak_doubling);

        // q1's vbe, which sets the flat share
        vbe1 = vgap * (1.0 - tr) + vbe_nom * tr - xti * ut * ln(tr) - ut * ln(q1_area_error);

        // branch currents of the matched pair
        r1 = r0 * r1_units / r0_units / flat_gain;
        dvbe = ut * ln(area_ratio * area_error) + offset + pair_leak * leak;
        iptat = dvbe / (r0 * drift);
        iflat = iptat + vbe1 / (r1 * drift);

        // nodes a and b each take a flat copy, less their r1 current, and fold the collector
        // current back; any error there sets the collectors' ratio and so moves delta-vbe
        ic1 = (iflat * (1.0 + mirror_a) - vbe1 / (r1 * drift * (1.0 + r1_a))) / (1.0 + fold_a);
        ic2 = (iflat * (1.0 + mirror_b) - vbe1 / (r1 * drift * (1.0 + r1_b))) / (1.0 + fold_b);
        dvbe = ut * ln(area_ratio * area_error * ic1 / ic2) + offset + pair_leak * leak;
        iptat = dvbe / (r0 * drift);
        iflat = iptat + vbe1 / (r1 * drift);

        // the ladder takes a copy of q1's collector, which is q2's share of the r0 current times their ratio
        collector = iptat / (1.0 + fold_b) * ic1 / ic2;
        top = (ladder_gain * (1.0 + ladder_drift * dt + ladder_curve * dt * dt) + ladder_leak * leak)
              * (1.0 + ladder_error) * r0 * ladder_units / r0_units * drift * collector;

        code = (V(code0, vss) > V(vdd, vss) / 2.0) + 2 * (V(code1, vss) > V(vdd, vss) / 2.0)
               + 4 * (V(code2, vss) > V(vdd, vss) / 2.0) + 8 * (V(code3, vss) > V(vdd, vss) / 2.0);
        case (code)
            0: ratio = ratio0;
            1: ratio = ratio1;
            2: ratio = ratio2;
            3: ratio = ratio3;
            4: ratio = ratio4;
            5: ratio = ratio5;
            6: ratio = ratio6;
            7: ratio = ratio7;
            8: ratio = ratio8;
            9: ratio = ratio9;
            10: ratio = ratio10;
            11: ratio = ratio11;
            12: ratio = ratio12;
            13: ratio = ratio13;
            14: ratio = ratio14;
            default: ratio = ratio15;
        endcase

        // vref takes half of node a's flat copy
        reference = ref_gain * (1.0 + ref_error) * r0 * r3_units / r0_units / 2.0 * drift * iflat + ref_curve * dt * dt;

        V(tap, vss) <+ ratio * top;
        V(vref, vss) <+ reference;

        // comparator, continuous so that a dc sweep can cross it
        overdrive = ratio * top - reference - residual;
        V(drive, vss) <+ overdrive;
        V(flag, vss) <+ V(vdd, vss) * 0.5 * (1.0 + tanh(overdrive / flag_width));

        I(vdd, vss) <+ supply_ptat * iptat + supply_flat * iflat;
    end
endmodule
