# models of the sizing-step tests, hand-written: margin is 120 + 30 w_pd
# - 10 w_ax + 20 vdd - 5 temp + 15 dvt_ax_l in coded units, 5 mV a sigma
models {
    margin {names {w_pd w_ax vdd temp dvt_ax_l} terms {1 w_pd w_ax vdd temp dvt_ax_l}
            coefficients {120.0 30.0 -10.0 20.0 -5.0 15.0} transform none form linear
            spread 100.0 accepted 1 largest 5.0 share 0.05}
}
figures {}
