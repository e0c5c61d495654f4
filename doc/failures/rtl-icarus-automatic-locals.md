# Icarus rejects automatic variables in always and initial blocks

The first pi_filter and dither_loop benches declared `automatic` variables
inside an `always` block and a named `begin` of the `initial` block. Icarus
13 stops with "sorry: Overriding the default variable lifetime is not yet
supported" and compiles nothing. The benches now keep such variables at module
level, and only tasks declared `automatic` hold automatic locals.
