# block

The block is a test document for the datasheet generator.

## Rows

The text here is replaced.

| old | table |
|---|---|

## Pins

| Pin | Direction |
|---|---|
| VCC | supply |
