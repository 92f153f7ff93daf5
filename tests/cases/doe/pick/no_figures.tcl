# models of the sizing-step tests with no figures, hand-written
models {}
