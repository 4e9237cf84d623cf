// -----------------------------------------------------------------------------
// sar10.sv  real-number model of the sar10 converter
// -----------------------------------------------------------------------------
// The analog blocks as equations, around the conversion control itself
// (rtl/sar10_ctrl.sv). Every figure below is read at time 0 from a parameter
// file written by model/bench.py from block runs at one corner; none is typed
// in here. In volts, at the comparator's input v = v(top) - v(topr):
//
//   sampling, when zero falls (the summing node is released):
//       vs = vin + n_s,                        n_s ~ N(0, ktc_v)     sampler .noise
//
//   trial with bits b under test, read when the comparator starts to decide:
//       u  = p0 + p1*vs + p2*vs^2                                  front-end run
//          + sum_k a_k*b_k                                         ladder weights
//          + kick, once the frame's first decision is taken        comparator kick
//          - settle * sum_k a_k*(b_k - b_prev_k)                   buffer settling
//       v  = u + c2*u^2             the summing node's capacitance moves with it
//
//   decision (the comparator sees topr on its positive input):
//       q  = (v + vos + vos_node + n_c < 0),   n_c ~ N(0, comp_noise_v)
//
// with vos the comparator's input-referred offset (comp_offset's method, equal
// sources on both inputs), vos_node the shift that its kickback on the unequal
// summing nodes adds (where the decision turns in the front-end run), and
// comp_noise_v its noise, an estimate from .noise (ngspice has no periodic
// noise analysis). p1 < 0: a higher input pulls top down; a_k > 0: a set bit
// pushes it up, so a bit is kept (q = 1) while the ladder stays below the input.
//
// Power-down: pd high holds the logic in reset, as sar10_pwr's rst_n does.
// The model starts its references at once; the wake time is the transistor
// wake bench's.
`timescale 1ns/1ps

module sar10 (
    input  real        vin,
    input  logic       clk,
    input  logic       pd,
    input  logic       en,
    output logic [9:0] d,
    output logic       eoc
);

    // ---- parameters from the block runs ---------------------------------
    real p0, p1, p2;            // front end: v at code 0 against the held input
    real a [0:9];               // ladder weights at the comparator, V per bit
    real c2;                    // curvature of v against the charge-linear u, 1/V
    real kick;                  // step of v after the first decision of a frame, V
    real settle;                // share of a trial's ladder step not settled
    real vos;                   // comparator offset, V (q = 1 above +vos at inp - inn)
    real vos_node;              // threshold shift on the summing nodes, V
    real comp_noise_v;          // comparator input-referred noise, V rms
    real ktc_v;                 // sampled noise referred to vin, V rms
    integer seed;               // noise seed

    function automatic real read_value(input integer fd, input string want);
        string name;
        real value;
        integer got;
        got = $fscanf(fd, "%s %f\n", name, value);
        if (got != 2 || name != want) begin
            $display("MODEL ERROR: parameter file: expected %s, read '%s' (%0d fields)", want, name, got);
            $fatal(1);
        end
        return value;
    endfunction

    initial begin
        string  path;
        integer fd;
        if (!$value$plusargs("params=%s", path)) begin
            $display("MODEL ERROR: no +params=FILE given");
            $fatal(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("MODEL ERROR: cannot open %s", path);
            $fatal(1);
        end
        p0 = read_value(fd, "p0");
        p1 = read_value(fd, "p1");
        p2 = read_value(fd, "p2");
        for (int k = 0; k < 10; k++) a[k] = read_value(fd, $sformatf("a%0d", k));
        c2           = read_value(fd, "c2");
        kick         = read_value(fd, "kick");
        settle       = read_value(fd, "settle");
        vos          = read_value(fd, "vos");
        vos_node     = read_value(fd, "vos_node");
        comp_noise_v = read_value(fd, "comp_noise_v");
        ktc_v        = read_value(fd, "ktc_v");
        seed         = $rtoi(read_value(fd, "seed"));
        $fclose(fd);
    end

    // one draw of N(0, 1), from the seeded integer normal
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ---- conversion control: the RTL itself -------------------------------
    logic [9:0] b;
    logic       trk, hold, zero, rst, cen, q;

    sar10_ctrl ctrl (
        .clk (clk), .rst_n (!pd), .en (en), .q (q),
        .b (b), .trk (trk), .hold (hold), .zero (zero), .rst (rst), .cen (cen),
        .d (d), .eoc (eoc)
    );

    // ---- sampler ------------------------------------------------------------
    real vs;
    logic decided;
    always @(negedge zero) begin
        vs = vin + ktc_v * gauss();
        decided = 1'b0;
    end

    // ---- ladder and summing node --------------------------------------------
    function automatic real ladder(input logic [9:0] bits);
        real sum = 0.0;
        for (int k = 0; k < 10; k++) if (bits[k]) sum += a[k];
        return sum;
    endfunction

    real u, v;
    logic [9:0] b_prev = '0;
    always @(posedge clk) b_prev <= b;

    // ---- comparator: decides while clk is low and cen is high ----------------
    initial q = 1'b0;
    always @(negedge clk) if (cen) begin
        u = p0 + p1 * vs + p2 * vs * vs + ladder(b) + (decided ? kick : 0.0)
            - settle * (ladder(b) - ladder(b_prev));
        v = u + c2 * u * u;
        q <= (v + vos + vos_node + comp_noise_v * gauss()) < 0.0;
        decided = 1'b1;
    end

endmodule
