# block

The block is a test document without a Rows heading.

## Pins

| Pin | Direction |
|---|---|
| VCC | supply |
