// Presets of the behavioural loop at N = 10

`define PRESET_RANGE   0
`define PRESET_N       10
`define PRESET_BAND    16
`define PRESET_INTEG   262144
`define PRESET_GAIN    64
`define PRESET_KP      23
`define PRESET_LOOP_AT 24
