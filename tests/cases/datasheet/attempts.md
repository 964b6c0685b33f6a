## Attempts on the power-on and energy rows

Attempt 1 stands here in the project.
