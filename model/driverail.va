// driverail behavioural model

`include "constants.vams"
`include "disciplines.vams"

module driverail_model(VDD, VSS, IBIAS, INP, INN, OUT, EN);
    inout VDD, VSS, IBIAS, INP, INN, OUT, EN;
    electrical VDD, VSS, IBIAS, INP, INN, OUT, EN;
    electrical first, second, third, awake;

    // input transconductance against common mode
    parameter real gmn = 60e-6 from [0:inf);
    parameter real gmp = 60e-6 from [0:inf);
    parameter real vn = 0.45;
    parameter real wn = 0.04 from (0:inf);
    parameter real vp = 0.45;
    parameter real wp = 0.04 from (0:inf);

    // input offset with both pairs on, and its shift where one pair works alone
    parameter real vos = 0;
    parameter real dvosp = 0;
    parameter real dvosn = 0;

    // gain at mid-supply, poles and slew; the first pole is gm / (2 pi a0 cc)
    parameter real a0 = 20e3 from (0:inf);
    parameter real cc = 8e-12 from (0:inf);
    parameter real fp2 = 20e6 from (0:inf);
    parameter real fp3 = 20e6 from (0:inf);
    parameter real slew_rate = 2e6 from (0:inf);

    // output swing, a wall vlow above VSS and another vhigh below VDD
    parameter real vlow = 0.02;
    parameter real klow = 0.02 from (0:inf);
    parameter real ilow = 0 from [0:inf);
    parameter real vhigh = 0.02;
    parameter real khigh = 0.02 from (0:inf);
    parameter real ihigh = 0 from [0:inf);

    // bias input, a plain load on the reference
    parameter real rbias = 120e3 from (0:inf);

    // supply current awake and in power-down
    parameter real iq = 185e-6 from [0:inf);
    parameter real istandby = 10e-9 from [0:inf);

    // wake-up: the awake state reaches one half wake_delay after EN rises, and gates the
    // buffer over wake_width of its range; it falls with sleep_time when EN falls. The
    // width is kept small, so that the gate is off to within exp(-0.5 / wake_width).
    parameter real wake_delay = 2e-6 from (0:inf);
    parameter real wake_width = 0.005 from (0:0.025];
    parameter real sleep_time = 50e-9 from (0:inf);

    // output: on-conductance, and the Miller capacitors that hang on OUT in power-down
    parameter real gout = 1 from (0:inf);
    parameter real cout = 8e-12 from [0:inf);
    parameter real gpark = 1e-3 from (0:inf);

    real vdd, vmid, vcm, vid, on_n, on_p, gm, offset, gm_mid, imax, r1, v, clamp;
    real enable, state, rate, gate;

    // softplus, written so that neither exponential can overflow
    analog function real softplus;
        input z, k;
        real z, k;
        begin
            softplus = k * (max(z / k, 0) + ln(1 + exp(-abs(z / k))));
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vmid = vdd / 2;

        // EN as a logic level, then the awake state as an RC that charges slowly and discharges fast.
        // The state node carries 1 uF, so that its conductance stays between 0.1 S and 20 S.
        enable = 1 / (1 + exp(-(V(EN, VSS) - vmid) / 0.03));
        state = V(awake, VSS);
        rate = ln(2) / wake_delay + (1 / sleep_time - ln(2) / wake_delay) / (1 + exp((enable - state) / 0.01));
        I(awake, VSS) <+ (state - enable) * rate * 1e-6 + ddt(1e-6 * state);

        // gate the buffer once the state passes half way
        gate = 1 / (1 + exp(-(state - 0.5) / wake_width));

        vcm = (V(INP, VSS) + V(INN, VSS)) / 2;
        vid = V(INP, INN);

        // N pair on above VSS + vn, P pair on below VDD - vp
        on_n = 1 / (1 + exp(-(vcm - vn) / wn));
        on_p = 1 / (1 + exp((vcm - (vdd - vp)) / wp));
        gm = gmn * on_n + gmp * on_p;
        offset = vos + dvosp * (1 - on_n) + dvosn * (1 - on_p);

        // gain and first pole are set at mid-supply, where both pairs are on
        gm_mid = gmn / (1 + exp(-(vmid - vn) / wn)) + gmp / (1 + exp((vmid - (vdd - vp)) / wp));
        r1 = a0 / gm_mid;
        imax = slew_rate * cc;

        // input stage, limited to the slew current, so that the slew rate is imax / cc
        I(first, VSS) <+ -gate * imax * tanh(gm * (vid + offset) / imax);

        // Park the first node at OUT while asleep, so that the output wakes from where the load left it
        I(first, VSS) <+ (1 - gate) * gpark * V(first, OUT);

        // first pole, and the swing walls as leaks that take the whole stage current near the rails.
        // Inside, a wall leaks i k / (distance to the wall), and past it the leak grows exponentially. The floor
        // on softplus keeps the leak finite when the solver tries points far past a wall.
        v = V(first, VSS);
        clamp = -ilow * klow / (softplus(v - vlow, klow) + 1e-9 * klow)
            + ihigh * khigh / (softplus(vdd - vhigh - v, khigh) + 1e-9 * khigh);
        I(first, VSS) <+ (v - vmid) / r1 + clamp + ddt(cc * v);

        // second and third poles, unit-conductance lags
        I(second, VSS) <+ V(second, first) + ddt(V(second, VSS)) / (2 * `M_PI * fp2);
        I(third, VSS) <+ V(third, second) + ddt(V(third, VSS)) / (2 * `M_PI * fp3);

        // output stage, with the Miller capacitors from OUT to the clamped gates
        I(OUT, VSS) <+ gate * gout * V(OUT, third);
        I(OUT, VSS) <+ ddt(cout / 2 * V(OUT, VSS));
        I(OUT, VDD) <+ ddt(cout / 2 * V(OUT, VDD));

        // bias input and supply, both cut in power-down
        I(IBIAS, VSS) <+ state * V(IBIAS, VSS) / rbias;
        I(VDD, VSS) <+ istandby + state * (iq - istandby);
    end
endmodule
