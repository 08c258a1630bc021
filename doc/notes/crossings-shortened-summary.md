# Crossing runs of the model bench read as failed

After the model bench gained its pole, margin and stage-noise figures, `make crossings` reported every model run at the crossings as "no figures printed", although each run had finished and printed its figures. signoff sim shortens a long summary line to "... and 1 more", and the crossing tool's pattern required the line to end with a figure.

The tool now accepts the shortened line and then reads every figure from the bench's own `command.log`, which must agree with the shown part to five digits and hold exactly the number that the summary counts. A missing or disagreeing log fails the run. The runs were judged again with `tools/crossings.py --report`.
