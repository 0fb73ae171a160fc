* Bias generator and an idle comparator

* bias generator
iref 0 iref 40u

* comparator idle
rclk clk 0 1k
rcal cal 0 1k
