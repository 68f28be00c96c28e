# Damaged case of the edge check (make test, run with `case -damaged`): the Domino chain's maximum duty at tt,
# test frequency, stated one step (1 %) too high: the report's first failing duty claimed to pass and its
# last passing duty claimed to fail.  The harness must reject it (pipeline/edges_<corner> re-simulates the
# real edges the same way, so an edge table that no longer matches the chains is caught).
family dom
corner tt
freq   test
points {
    {chain sound duty max+1  skew 0 expect pass}
    {chain sound duty max    skew 0 expect fail}
}
