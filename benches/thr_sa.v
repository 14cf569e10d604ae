// thr_sa: bench-side successive approximation of the threshold bench (benches/thr.sp).
// Runs in ngspice's d_cosim (Icarus, simulation="ivlng"). It sets the drive amplitude word
// and reads the comparator's DEC once per step: DEC = 1 (amplitude above threshold) clears the
// trial bit. Amplitude (differential peak) = A0 + code*LSB (+ LSB/2 once done), set in the deck.
// Seven bits: the window (128 mV from A0) holds the threshold row's limits with room on either
// side, and a sample outside it reads at the window's edge, outside the limits too. Step 6 waits
// 3 clock cycles (power-up settling of the detector), step 5 waits 2 (its 32 mV amplitude step
// takes the detector's slew), steps 4..0 wait 1 cycle.
// Not product logic: it is the bench's stimulus. Trace lines carry no '=' so that no figure
// is read from them.
`timescale 1ns/1ps
module thr_sa (
    input  clk,
    input  dec,
    output b6, output b5, output b4,
    output b3, output b2, output b1, output b0,
    output half,
    output done
);
    reg [6:0] result;   // bits kept so far
    reg [6:0] trial;    // word driving the amplitude
    reg [3:0] step;     // bit under trial, 6..0
    reg [2:0] wait_n;   // cycles left in this step
    reg       fin;

    initial begin
        result = 7'd0;
        trial  = 7'd64;
        step   = 4'd6;
        wait_n = 3'd3;
        fin    = 1'b0;
    end

    assign {b6, b5, b4, b3, b2, b1, b0} = trial;
    assign half = fin;
    assign done = fin;

    always @(posedge clk) begin
        if (!fin) begin
            if (wait_n > 1) begin
                wait_n <= wait_n - 1;
            end else begin
                // DEC was latched on the falling edge before this one
                $display("thr_sa: t %0t ps step %0d trial %0d dec %0d", $time, step, trial, dec);
                if (dec === 1'b1) begin
                    // above threshold: this bit stays clear
                end else begin
                    result = result | (7'd1 << step);
                end
                if (step == 0) begin
                    trial <= result;
                    fin   <= 1'b1;
                    $display("thr_sa: final code %0d", result);
                end else begin
                    trial  <= result | (7'd1 << (step - 1));
                    step   <= step - 1;
                    wait_n <= (step - 1 >= 5) ? 3'd2 : 3'd1;
                end
            end
        end
    end
endmodule
