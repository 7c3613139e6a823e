* The cells of bench jitter
* court_disc, extracted by Magic
