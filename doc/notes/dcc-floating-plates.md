# Duty depending on the code history

With bottom-plate switches alone, the same code gave 49.78% after start-up and 49.63% after a visit to code 32 at tt, and sweeps in code order showed short steps wherever the upper bits changed. The bottom plate of a cleared bit floats, is pumped against its switch's junction on every fall of c, and keeps a level set by its history for hundreds of cycles. Grounding every bottom plate, of both the trim bank and the fixed load, while its node is held low (switches gated by the input stages) makes each ramp start alike, and the same code now repeats within 0.01%. Parking the cleared plates on c instead was also tried and halved each unit's weight, because the parked switch's channel loads c.
