# models of the sizing-step tests with one garbled coefficient, hand-written
models {
    margin {names {w_pd w_ax vdd temp dvt_ax_l} terms {1 w_pd w_ax vdd temp dvt_ax_l}
            coefficients {120.0 30.0 -10.0 20.0 -5.0 x15.0} transform none form linear
            spread 100.0 accepted 1 largest 5.0 share 0.05}
}
figures {}
