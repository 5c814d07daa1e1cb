**Lecture**

(Refer Slide Time: 00:10)

X	Y
0	1

(Refer Slide Time: 01:01)

Half

A	B	Sum
0	0	0
1	1	0 

Spoken text.

(Refer Slide Time: 02:28)

Full		
A	B	Sum
0	1	1
words after the table
0	0	0

(Refer Slide Time: 05:18)

P	A
1	1	

(Refer Slide Time: 09:34)

Q	R
1	0
