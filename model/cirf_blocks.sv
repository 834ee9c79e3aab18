//==============================================================================
// cirf_blocks.sv  Real-number replica integrator and comparator
//==============================================================================

`timescale 1ns / 1ps

//------------------------------------------------------------------------------
// Replica integrator
//------------------------------------------------------------------------------
// Crep dVr/dt = Gm (Vtp - Vmid) + Gm (Vmid - Vtn), written with the replica's
// own gm/C at its real step, so the compression and droop of the transistor
// replica are in gm_over_c. With swap high the inputs are reversed and the
// outputs exchanged, so the step keeps charging Crep the same way while the
// offset current changes sign. With idle high the inputs sit at mid, and
// once integ has fallen the outputs are open and the reading is held.
module cirf_replica (
    input  logic rep_en,
    input  logic rep_rst,
    input  logic integ,
    input  logic idle,
    input  logic swap,
    input  real  gm_over_c,
    input  real  vstep,
    input  real  offset,
    output real  reading
);

    real     rate;
    realtime last;

    function automatic real slope();
        real input_v;
        if (!rep_en || rep_rst || !integ)
            return 0.0;
        input_v = idle ? 0.0 : vstep;
        return gm_over_c * (input_v + (swap ? -offset : offset));
    endfunction

    initial begin
        reading = 0.0;
        rate    = 0.0;
        last    = 0.0;
    end

    // exact between control edges, since the slope is constant there
    always @(rep_en, rep_rst, integ, idle, swap, gm_over_c, vstep, offset) begin
        reading = reading + rate * ($realtime - last) * 1.0e-9;
        last    = $realtime;
        if (!rep_en || rep_rst)
            reading = 0.0;
        rate = slope();
    end

    // keeps the output current for anything that samples it between edges
    always #1 begin
        reading = reading + rate * ($realtime - last) * 1.0e-9;
        last    = $realtime;
    end

endmodule

//------------------------------------------------------------------------------
// StrongARM comparator
//------------------------------------------------------------------------------
// Decides on the rising strobe and holds the decision in its SR latch until
// the next one, as the transistor comparator does.
module cirf_comparator (
    input  logic strobe,
    input  real  vin,
    input  real  vref,
    input  real  offset,
    output logic cmp
);

    initial cmp = 1'b0;

    always @(posedge strobe)
        cmp <= (vin + offset > vref);

endmodule
