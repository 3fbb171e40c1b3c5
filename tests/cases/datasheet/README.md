# tiny

tiny is a receiver of two cells for the datasheet's tests. It takes a photocurrent on iin
and gives outp and outn.

```
  iin --> autia_core --> autia_post --> outp, outn
```

outp - outn = +Zt (Ipd - 20 uA), positive for a one.

## Results

```
  not the block diagram
```
