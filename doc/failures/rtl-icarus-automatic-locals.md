# Icarus rejects automatic variables in always and initial blocks

The first extended pi_filter bench declared `automatic` variables inside an
`always` block and inside a `begin` block of its `initial` block. Icarus
13 stops with "sorry: Overriding the default variable lifetime is not yet
supported" and compiles nothing. The benches now keep such variables at module
level, and only tasks declared `automatic` hold automatic locals.
