| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bitstream density error over 256 cycles (transistors) | at most 0.02 | 0.03125 | of full scale | slow_cold dc_input=0.8 | 0 | 0.03125 | missed |
| model bitstream density against the transistors | at most 0.02 | 0.0039 | of full scale | typical dc_input=-0.8 | 0 | 0.0039 | met |
| bitstream density over 256 cycles \| printed | no limit | -0.8047 | of full scale | typical dc_input=-0.8 | -0.8047 | 0.8313 | measured (stretch) |
| first integrator's output at the start of the window | no limit | -0.23 | V | typical dc_input=-0.8 | -0.23 | 0.23 | measured (stretch) |
| density error after the overload | at most 0.02 |  | of full scale |  |  |  | not measured |
| bitstream density after the overload | no limit |  | of full scale |  |  |  | not measured (stretch) |
