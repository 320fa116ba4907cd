// Shared by the reset tests of dll_ctrl: the outputs, the device under test, and the check that
// records every output that holds an X or Z bit. The including module declares the inputs.

logic [2:0] code;
logic [1:0] preset;
logic       pump_en;
logic [5:0] phase_code;
logic       phgen_en;
logic       locked, lol, harmonic_err, cal_fail;
logic [7:0] reg_rdata;

dll_ctrl dut (.*);

localparam int OUTPUTS = 10;
logic [OUTPUTS-1:0] unknown = '0;
int checks = 0;

// bits from 9 down to 0: reg_rdata cal_fail harmonic_err lol locked phgen_en phase_code pump_en
// preset code
task automatic check_outputs();
  unknown[0] |= $isunknown(code);
  unknown[1] |= $isunknown(preset);
  unknown[2] |= $isunknown(pump_en);
  unknown[3] |= $isunknown(phase_code);
  unknown[4] |= $isunknown(phgen_en);
  unknown[5] |= $isunknown(locked);
  unknown[6] |= $isunknown(lol);
  unknown[7] |= $isunknown(harmonic_err);
  unknown[8] |= $isunknown(cal_fail);
  unknown[9] |= $isunknown(reg_rdata);
  checks++;
endtask
