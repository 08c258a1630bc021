# Sensed average below the crossing duty

The sensing integrator reads the average of out, which equals the duty at the mid-supply crossing only when both edges have the same shape. The first output driver (P to N width 2 to 1) gave a 69 ps rise and a 53 ps fall, and the average read 0.67% below the crossing duty at tt. The driver was resized to 3 to 1, which brought the edges to 54 ps and 48 ps and the difference to 0.11%.
