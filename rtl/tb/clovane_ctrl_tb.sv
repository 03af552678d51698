// Clovane control testbench

module clovane_ctrl_tb;

  localparam int PINS = 10;
  localparam int OUTPUTS = 16;
  localparam logic [OUTPUTS-1:0] RESET_VALUE = 16'b0_0_0_000_0_0_0_0_0_0_0_0_0_1;

  logic       rstn, pd, tm;
  logic [1:0] tsel;
  logic [2:0] code;
  logic [1:0] mode;
  logic [PINS-2:0] others;

  logic [OUTPUTS-1:0] dut_out, model_out;

  int failures = 0;
  int vectors = 0;
  int reset_vectors = 0;
  int reset_unknowns = 0;

  clovane_ctrl dut (
      .RSTN(rstn), .PD(pd), .TM(tm), .TSEL(tsel), .CODE(code), .MODE(mode),
      .EN_BIAS(dut_out[15]), .EN_MAIN_A(dut_out[14]), .EN_MAIN_B(dut_out[13]),
      .EN_AUX(dut_out[12:10]), .AUX_HALF(dut_out[9]), .EN_LOAD(dut_out[8]),
      .EN_BLEED_A(dut_out[7]), .EN_BLEED_B(dut_out[6]), .EN_RB(dut_out[5]), .EN_KEEP(dut_out[4]),
      .LO_RUN(dut_out[3]), .LO_HOLD_P(dut_out[2]), .TG(dut_out[1]), .TGB(dut_out[0])
  );

  clovane_ctrl_model model (
      .RSTN(rstn), .PD(pd), .TM(tm), .TSEL(tsel), .CODE(code), .MODE(mode),
      .EN_BIAS(model_out[15]), .EN_MAIN_A(model_out[14]), .EN_MAIN_B(model_out[13]),
      .EN_AUX(model_out[12:10]), .AUX_HALF(model_out[9]), .EN_LOAD(model_out[8]),
      .EN_BLEED_A(model_out[7]), .EN_BLEED_B(model_out[6]), .EN_RB(model_out[5]), .EN_KEEP(model_out[4]),
      .LO_RUN(model_out[3]), .LO_HOLD_P(model_out[2]), .TG(model_out[1]), .TGB(model_out[0])
  );

  // Compare the decode with the model, printing the first few misses
  task automatic compare(input string phase);
    if (dut_out !== model_out) begin
      failures++;
      if (failures <= 8)
        $display("miss (%s): RSTN PD TM TSEL CODE MODE %b %b %b %b %b %b, decode %b, model %b",
                 phase, rstn, pd, tm, tsel, code, mode, dut_out, model_out);
    end
  endtask

  // Map a digit 0..3 to one of the four logic values
  function automatic logic level(input int digit);
    case (digit)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  initial begin
    // Apply every pin combination
    for (int pins = 0; pins < 2 ** PINS; pins++) begin
      {rstn, pd, tm, tsel, code, mode} = pins[PINS-1:0];
      #1;
      compare("decode");
      vectors++;
    end
    $display("logic: %0d pin combinations checked", vectors);

    // Hold reset with every mix of 0, 1, X and Z on the other nine pins
    rstn = 1'b0;
    for (int mix = 0; mix < 4 ** (PINS - 1); mix++) begin
      for (int pin = 0; pin < PINS - 1; pin++)
        others[pin] = level((mix >> 2 * pin) % 4);
      {pd, tm, tsel, code, mode} = others;
      #1;
      if ($isunknown(dut_out))
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
          if ($isunknown(dut_out[bit_index])) reset_unknowns++;
      if (model_out !== RESET_VALUE) begin
        failures++;
        $display("model error: reset value %b", model_out);
      end
      compare("reset");
      reset_vectors++;
    end
    $display("logic: %0d reset vectors with unknown inputs checked", reset_vectors);

    $display("failures = %0d", failures);
    $display("vectors = %0d", vectors);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("reset_vectors = %0d", reset_vectors);
    $display("logic: done");
    $finish;
  end

endmodule
