* twins case: halves apart, every coupling under its limit
.subckt twins SUMP SUMN OUTP OUTN VSSA
* between the halves
C0  SUMP SUMN 5f
C1  topn topp 6f
C2  SUMP topn 4f
C3  SUMN topp 3f
* outputs
C4  OUTP OUTN 12f
C5  SUMP OUTN 2f
C6  OUTP SUMN 1f
* inside a half
C7  SUMP topp 30f
C8  SUMN topn 20f
* to the rest
C9  SUMP VSSA 100f
C10 topp VSSA 50f
C11 SUMP OUTP 7f
C12 SUMN VSSA 90f
C13 topn VSSA 40f
C14 OUTP VSSA 200f
C15 OUTN VSSA 210f
.ends twins
