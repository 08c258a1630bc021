# Trim bank switched on the top plate

With each unit capacitor connected to the correction node through an NMOS pass switch (bottom plate to vss), the step from code 31 to code 32 was 0.77% of duty against 0.37% elsewhere at tt. The pass switch's gate overdrive falls as the node ramps towards the restoring inverter's threshold, and near 0.8 V one unit switch measured 21 kOhm, a 56 ps time constant with its 2.6 fF, so the bank's load depended on the ramp rate. The switches were moved to the bottom plate, where each sees the full supply as gate drive and about 4 ps, and the steps became uniform within 0.01% over the whole code.
