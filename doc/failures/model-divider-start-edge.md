# Behavioural loop: false feedback edge at start-up

## 1. What failed

In the first trial of benches/behavioural_loop.sp the XSPICE divider (d_fdiv) was started with i_count=0. Its output is high from t = 0, so after the 200 ps loop delay the PFD saw a feedback rising edge at 0.2 ns that no VCO edge had caused. DN would have been asserted from 0.2 ns until the first reference edge, which pulls vctrl down before the loop has compared a single real edge and spoils the intended initial phase error.

## 2. Cause

With i_count=0 the d_fdiv output starts in its high half and falls after high_cycles input edges. The first rising edge of the output is therefore the initial state, not a count.

## 3. Fix

The divider starts at i_count = floor(ndiv/2), so its output starts low and first rises on VCO edge floor(ndiv/2). The first reference edge is placed from that edge, the loop delay and the gate delays, which gives the wanted initial error (-0.4995 ns measured against -0.5 ns asked for, the difference being the 1 ps time step).
