# block

The block is a test document at 25 °C.

## Rows

The text here is replaced.
