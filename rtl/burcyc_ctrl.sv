module burcyc_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dh,
  input  logic       dl,
  output logic       samp,
  output logic       conv,
  output logic       exchange,
  output logic [9:0] code,
  output logic       valid
);

  // period 0 is idle after reset, 1 to 12 are P1 to P12
  logic [3:0] period;
  logic [3:0] period_next;

  logic signed [11:0] sum;
  logic signed [11:0] sum_next;
  logic signed [1:0]  digit;

  // reset synchroniser
  // rst_n clears the logic at once but is released through two flops on clk, so that a release
  // inside the flops' recovery window cannot free period while samp and conv are still held
  logic [1:0] rst_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rst_sync <= 2'b00;
    else
      rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_sync_n = rst_sync[1];

  assign period_next = (period == 4'd12) ? 4'd1 : period + 4'd1;

  // redundant digit from the two latched decisions
  always_comb begin
    if (dh)
      digit = 2'sd1;
    else if (!dl)
      digit = -2'sd1;
    else
      digit = 2'sd0;
  end

  // the edge that ends P2 takes d1, so the sum restarts there
  assign sum_next = (period == 4'd2 ? 12'sd0 : sum <<< 1) + 12'(digit);

  // sequencer
  // exchange swaps the OTA's pairs for P2; the drivers pass it in P2's amplify phase alone,
  // where the swap cancels the offset that the ten holds add
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      period   <= 4'd0;
      samp     <= 1'b0;
      conv     <= 1'b0;
      exchange <= 1'b0;
    end else begin
      period   <= period_next;
      samp     <= (period_next == 4'd1);
      conv     <= (period_next != 4'd1);
      exchange <= (period_next == 4'd2);
    end
  end

  // digit sum
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      sum <= 12'sd0;
    else
      sum <= sum_next;
  end

  // code and valid, at the edge that takes d11
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      code  <= 10'd0;
      valid <= 1'b0;
    end else begin
      valid <= (period == 4'd12);
      if (period == 4'd12)
        code <= {~sum_next[11], sum_next[10:2]};
    end
  end

endmodule
