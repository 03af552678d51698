// Clovane control reference model

module clovane_ctrl_model (
    input  logic       RSTN,
    input  logic       PD,
    input  logic       TM,
    input  logic [1:0] TSEL,
    input  logic [2:0] CODE,
    output logic       EN_BIAS,
    output logic       EN_MAIN,
    output logic [2:0] EN_AUX,
    output logic       EN_LOAD,
    output logic       EN_BLEED,
    output logic       LO_RUN,
    output logic       LO_HOLD_P,
    output logic       TG,
    output logic       TGB
);

  typedef enum logic [1:0] {RESET, POWER_DOWN, NORMAL, TEST} mode_t;

  mode_t mode;

  // Pick the mode in priority order: reset, power-down, then TM
  always_comb begin
    if (RSTN !== 1'b1)
      mode = RESET;
    else if (PD !== 1'b0)
      mode = POWER_DOWN;
    else if (TM === 1'b0)
      mode = NORMAL;
    else
      mode = TEST;
  end

  // Drive the outputs from the mode table
  always_comb begin
    {EN_BIAS, EN_MAIN, EN_AUX, EN_LOAD, EN_BLEED, LO_RUN, LO_HOLD_P, TG, TGB} = 11'b0_0_000_0_0_0_0_0_1;
    case (mode)
      NORMAL: begin
        EN_BIAS  = 1'b1;
        EN_MAIN  = 1'b1;
        EN_AUX   = CODE;
        EN_LOAD  = 1'b1;
        EN_BLEED = 1'b1;
        LO_RUN   = 1'b1;
      end
      TEST: begin
        EN_BIAS   = 1'b1;
        EN_LOAD   = 1'b1;
        LO_HOLD_P = 1'b1;
        TG        = 1'b1;
        TGB       = 1'b0;
        case (TSEL)
          2'b01: EN_MAIN = 1'b1;
          2'b10: EN_AUX = CODE;
          2'b11: begin
            EN_MAIN = 1'b1;
            EN_AUX  = CODE;
          end
          default: ;
        endcase
        // The bleeds follow the main tail, so they are off in an auxiliary-alone sweep
        EN_BLEED = EN_MAIN;
      end
      default: ;
    endcase
  end

endmodule
