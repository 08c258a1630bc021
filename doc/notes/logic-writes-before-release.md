# Register writes lost while reset is released

In the first bench cases with a band override, the override and closed-start writes issued on the first two reference edges after reset had no effect, and the loop searched and locked as from a cold start. The register block sits behind the reference domain's reset release, which holds it in reset for two reference edges after the reset input falls. The cases now wait two reference cycles before writing, and the d_cosim wrapper's writer sits behind its own release of the same length, so its first write lands on the first edge at which the registers take writes.
