# Stage-current overshoot under the carrier

The wakeup deck first read the stage-current overshoot as the peak of the load inductor's current after the edge, and printed 42% for stage 2. That current carries the amplified carrier as well as the bias, so the peak was mostly RF. The post now averages each stage current over one carrier period before it takes the peak, and compares it with the mean of the last 3 ns.
