// railsense behavioural model
`include "constants.vams"
`include "disciplines.vams"

module railsense(rsp, rsn, out, vdd, vss);
    inout rsp, rsn, out, vdd, vss;
    electrical rsp, rsn, out, vdd, vss;
    electrical sense, mirror, buffer;

    // Transfer (V/V, V at the shunt, V/V^2 about vshref, V/V from the rail)
    parameter real gain = 20.0;
    parameter real vos = 0.0;
    parameter real bow = 0.0;
    parameter real kline = 0.0;
    parameter real vrail0 = 6.75 from (0:inf);

    // Sense loop and output mirror poles, scaled by (vsh / vshref)^n
    parameter real fsense = 100e3 from (0:inf);
    parameter real nsense = 0.0;
    parameter real fmirror = 1e6 from (0:inf);
    parameter real nmirror = 0.0;
    parameter real vshref = 27.5e-3 from (0:inf);

    // Buffer pole and output range
    parameter real fbuffer = 1e6 from (0:inf);
    parameter real vomin = 0.0;
    parameter real vhead = 0.2;

    // Supply currents
    parameter real irsp0 = 0.0;
    parameter real grsp = 0.0;
    parameter real irsn0 = 0.0;
    parameter real grsn = 0.0;
    parameter real idd0 = 0.0;
    parameter real gdd = 0.0;

    // Rounding of the output clamp
    parameter real vround = 2e-3 from (0:inf);

    real vsh, vrail, target, drive, tsense, tmirror, tbuffer, low, high;

    analog begin
        vsh = V(rsp, rsn);
        vrail = V(rsp, vss);

        // Static transfer
        target = gain * (vsh + vos) + bow * pow(vsh - vshref, 2) + kline * (vrail - vrail0);

        // Pole scaling, held above a tenth of vshref so that zero current stays finite
        drive = max(vsh, 0.1 * vshref) / vshref;
        tsense = pow(drive, -nsense) / (2 * `M_PI * fsense);
        tmirror = pow(drive, -nmirror) / (2 * `M_PI * fmirror);
        tbuffer = 1.0 / (2 * `M_PI * fbuffer);

        // Three lags in cascade
        I(sense) <+ V(sense) - target;
        I(sense) <+ tsense * ddt(V(sense));
        I(mirror) <+ V(mirror) - V(sense);
        I(mirror) <+ tmirror * ddt(V(mirror));
        I(buffer) <+ V(buffer) - V(mirror);
        I(buffer) <+ tbuffer * ddt(V(buffer));

        // Output range of the buffer
        low = 0.5 * (V(buffer) + vomin + sqrt(pow(V(buffer) - vomin, 2) + vround * vround));
        high = V(vdd, vss) - vhead;
        V(out, vss) <+ 0.5 * (low + high - sqrt(pow(low - high, 2) + vround * vround));

        // Supply currents
        I(rsp, vss) <+ irsp0 + grsp * vsh;
        I(rsn, vss) <+ irsn0 + grsn * vsh;
        I(vdd, vss) <+ idd0 + gdd * max(vsh, 0.0);
    end
endmodule
