repower post script fixture: two hbts and three windows
* hbt XA na nb ne XA
* hbt XB vref sb vtt XSINK
* window first 0 10
* window brownout 10 20
* window off2us_rise50ns 20 30
.end
