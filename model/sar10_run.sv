// -----------------------------------------------------------------------------
// sar10_run.sv  the real-number model converting a record
// -----------------------------------------------------------------------------
// Drives the model as the transistor benches drive the converter: a 1.2 MHz
// clock, pd released with en high, then back-to-back conversions. The input is
// either a coherent sine or a list of held levels:
//
//   +params=FILE  the model's parameter file (model/bench.py)
//   +record=FILE  the codes, one a line, after a header (measure/record.py)
//   +samples=N    conversions to record, after the first one after the wake
//   sine:   +cycles=J +amplitude=A +centre=C   vin = C + A sin(2 pi J t / (N Tf))
//   levels: +levels=FILE                        one input level a line, held from
//                                               the middle of the frame before;
//           +ramp                               levels that rise by less than an
//                                               LSB a sample: a ramp record
//
// Tf is twelve clock periods, so the sine is coherent with the frames.
`timescale 1ns/1ps

module sar10_run;

    // 1.2 MHz: a half period of 416.667 ns, on the 1 ps grid of the timescale
    localparam real TCLK = 2 * 416.667;
    localparam real TFRAME = 12.0 * TCLK;

    logic       clk = 1'b0, pd, en = 1'b1;
    logic [9:0] d;
    logic       eoc;
    real        vin = 0.0;

    sar10 dut (.vin(vin), .clk(clk), .pd(pd), .en(en), .d(d), .eoc(eoc));

    always #(TCLK / 2) clk = ~clk;

    integer samples, cycles, record, count = 0, skipped = 0;
    real    amplitude, centre;
    real    levels [$];
    string  path, levels_path;
    bit     sine;

    initial begin
        if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("record=%s", path)) begin
            $display("RUN ERROR: +samples=N and +record=FILE are needed");
            $fatal(1);
        end
        sine = $value$plusargs("cycles=%d", cycles);
        if (sine) begin
            if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("centre=%f", centre)) begin
                $display("RUN ERROR: a sine needs +amplitude and +centre");
                $fatal(1);
            end
        end else if ($value$plusargs("levels=%s", levels_path)) begin
            integer fd;
            real level;
            fd = $fopen(levels_path, "r");
            if (fd == 0) begin
                $display("RUN ERROR: cannot open %s", levels_path);
                $fatal(1);
            end
            while ($fscanf(fd, "%f\n", level) == 1) levels.push_back(level);
            $fclose(fd);
            if (levels.size() != samples) begin
                $display("RUN ERROR: %0d levels for %0d samples", levels.size(), samples);
                $fatal(1);
            end
        end else begin
            $display("RUN ERROR: give a sine (+cycles) or +levels=FILE");
            $fatal(1);
        end
        record = $fopen(path, "w");
        $fdisplay(record, "# sar10 record");
        $fdisplay(record, "# kind = %0s", sine ? "sine" : $test$plusargs("ramp") ? "ramp" : "levels");
        $fdisplay(record, "# bits = 10");
        $fdisplay(record, "# samples = %0d", samples);
        $fdisplay(record, "# fs_hz = %.6f", 1.0e9 / TFRAME);
        if (sine) begin
            $fdisplay(record, "# cycles = %0d", cycles);
            $fdisplay(record, "# amplitude_v = %.6f", amplitude);
        end
        // power-up: pd high from time 0, after the flip-flops wait on their
        // reset, then released at 0.5 us with en high (as the convert bench)
        #0 pd = 1'b1;
        #500 pd = 1'b0;
    end

    // the sine is evaluated at every clock edge; the sampling instants lie one
    // frame apart, so any start phase gives a coherent record
    always @(clk) begin
        if (sine) vin = centre + amplitude * $sin(2.0 * 3.14159265358979 * cycles * $realtime / (samples * TFRAME));
    end

    // held levels: level i is applied half a frame after sampling instant i,
    // so that conversion i + 1 takes it (the first follows the wake)
    integer taken = 0;
    always @(negedge dut.zero) if (!sine) begin
        if (taken < samples) vin <= #(TFRAME / 2.0) levels[taken];
        taken++;
    end

    // the first code follows the wake and is not recorded
    always @(posedge clk) if (eoc) begin
        if (skipped == 0) begin
            skipped = 1;
        end else begin
            $fdisplay(record, "%0d", d);
            count++;
            if (count == samples) begin
                $fclose(record);
                $finish;
            end
        end
    end

endmodule
