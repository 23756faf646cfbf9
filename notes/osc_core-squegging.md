# osc_core amplitude loop squegged

With a 60 um tail, a 100 kOhm pull-up on VK, a 0.3 pF hold capacitor and 10 kOhm bias resistors to the tail gates, the oscillator ran in bursts of about 2 Vpp every 20 to 30 ns and died between them. The peak detector pulls VK down within a cycle, but VK could only rise again through the pull-up, and the tail gates followed VK through a 5 ns pole. When the swing overshot, VK was left below the level that sustains oscillation, and the amplitude collapsed before VK recovered. The bias resistors were cut to 2.2 kOhm (gate pole near 1 ns), the hold capacitor to 55 fF and the pull-up to 26 kOhm, so VK follows a falling swing within a few nanoseconds. The core now settles to a steady swing within 15 ns of a 1 ns supply step at every code and corner that was run.
