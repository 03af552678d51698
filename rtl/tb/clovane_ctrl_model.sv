// Clovane control reference model

module clovane_ctrl_model (
    input  logic       RSTN,
    input  logic       PD,
    input  logic       TM,
    input  logic [1:0] TSEL,
    input  logic [2:0] CODE,
    input  logic [1:0] MODE,
    output logic       EN_BIAS,
    output logic       EN_MAIN_A,
    output logic       EN_MAIN_B,
    output logic [2:0] EN_AUX,
    output logic       AUX_HALF,
    output logic       EN_LOAD,
    output logic       EN_BLEED_A,
    output logic       EN_BLEED_B,
    output logic       EN_RB,
    output logic       EN_KEEP,
    output logic       LO_RUN,
    output logic       LO_HOLD_P,
    output logic       TG,
    output logic       TGB
);

  typedef enum logic [1:0] {RESET, POWER_DOWN, NORMAL, TEST} state_t;
  typedef enum logic [1:0] {NOMINAL, LOW_POWER, LOW_GAIN} gain_t;

  state_t state;
  gain_t  gain;
  logic   both_halves, aux_half, load_b, bleeds;

  // Pick the state in priority order: reset, power-down, then TM
  always_comb begin
    if (RSTN !== 1'b1)
      state = RESET;
    else if (PD !== 1'b0)
      state = POWER_DOWN;
    else if (TM === 1'b0)
      state = NORMAL;
    else
      state = TEST;
  end

  // Pick the gain mode, taking the spare code 11 as nominal
  always_comb begin
    case (MODE)
      2'b01:   gain = LOW_POWER;
      2'b10:   gain = LOW_GAIN;
      default: gain = NOMINAL;
    endcase
  end

  // Look up the gain mode's main halves, auxiliary current and load
  always_comb begin
    case (gain)
      LOW_POWER: {both_halves, aux_half, load_b, bleeds} = 4'b0_1_0_1;
      LOW_GAIN:  {both_halves, aux_half, load_b, bleeds} = 4'b0_1_1_0;
      default:   {both_halves, aux_half, load_b, bleeds} = 4'b1_0_1_1;
    endcase
  end

  // Drive the outputs from the state table, then apply the gain mode
  always_comb begin
    {EN_BIAS, EN_MAIN_A, EN_MAIN_B, EN_AUX, AUX_HALF, EN_LOAD, EN_BLEED_A, EN_BLEED_B, EN_RB,
     EN_KEEP, LO_RUN, LO_HOLD_P, TG, TGB} = 16'b0_0_0_000_0_0_0_0_0_0_0_0_0_1;
    case (state)
      NORMAL: begin
        EN_BIAS   = 1'b1;
        EN_MAIN_A = 1'b1;
        EN_AUX    = CODE;
        EN_LOAD   = 1'b1;
        LO_RUN    = 1'b1;
      end
      TEST: begin
        EN_BIAS   = 1'b1;
        EN_LOAD   = 1'b1;
        LO_HOLD_P = 1'b1;
        TG        = 1'b1;
        TGB       = 1'b0;
        case (TSEL)
          2'b01: EN_MAIN_A = 1'b1;
          2'b10: EN_AUX = CODE;
          2'b11: begin
            EN_MAIN_A = 1'b1;
            EN_AUX    = CODE;
          end
          default: ;
        endcase
      end
      default: ;
    endcase

    if (state == NORMAL || state == TEST) begin
      EN_MAIN_B = EN_MAIN_A & both_halves;
      AUX_HALF  = aux_half;
      EN_RB     = load_b;
    end

    // The bleeds follow their half's tail, so they are off in an auxiliary-alone sweep, and the
    // keepers take their place there; low gain runs without bleeds
    EN_BLEED_A = EN_MAIN_A & bleeds;
    EN_BLEED_B = EN_MAIN_B;
    EN_KEEP    = EN_LOAD & ~EN_MAIN_A;
  end

endmodule
