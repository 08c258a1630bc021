# Modulator outputs unknown after a short reset

With the modulator's reset released 2 ns into the run, before the first fb edge, modulus.log showed p unknown for the first two fb cycles and the dac_bridges drove the divider's p inputs to mid-rail. The modulator's release chain is clocked by fb, so a reset with no fb edge under it leaves the chain unknown. The loop bench now holds the reset until half a reference period after the first reference edge, which lies after the first fb edge, and the p bridges drive 0 for an unknown bit.
